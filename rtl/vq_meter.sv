// Window counter

module vq_meter #(
  parameter int unsigned Width = 10
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] fb_count_i,
  input  logic             start_i,
  input  logic [8:0]       length_i,
  output logic             done_o,
  output logic             moved_o,
  output logic [Width-1:0] count_o
);

  logic [Width-1:0] base_q, count_q;
  logic [7:0]       remaining_q;
  logic             busy_q, done_q;

  // A start always opens a new window, even over one that is running
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      base_q      <= '0;
      count_q     <= '0;
      remaining_q <= '0;
      busy_q      <= 1'b0;
      done_q      <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        base_q      <= fb_count_i;
        remaining_q <= 8'(length_i - 9'd1);
        busy_q      <= 1'b1;
      end else if (busy_q) begin
        if (remaining_q == '0) begin
          count_q <= fb_count_i - base_q;
          done_q  <= 1'b1;
          busy_q  <= 1'b0;
        end else begin
          remaining_q <= remaining_q - 1'b1;
        end
      end
    end
  end

  assign done_o  = done_q;
  assign moved_o = (fb_count_i != base_q);
  assign count_o = count_q;

endmodule
