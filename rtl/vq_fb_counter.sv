// Feedback edge counter

module vq_fb_counter #(
  parameter int unsigned Width = 10
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             fb_i,
  input  logic             fb_rst_ni,
  output logic [Width-1:0] count_o
);

  // Release the fb domain on fb's own edges
  logic fb_rst_n;

  vq_reset_sync u_fb_reset (
    .clk_i  (fb_i),
    .rst_ni (fb_rst_ni),
    .rst_no (fb_rst_n)
  );

  // Count in binary, publish in Gray
  logic [Width-1:0] binary_q, gray_q, binary_next;

  assign binary_next = binary_q + 1'b1;

  always_ff @(posedge fb_i or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_next;
      gray_q   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Gray count into the ref domain: one bit moves per fb edge, so a sample
  // taken mid-change still reads the old or the new count
  logic [Width-1:0] gray_sync;

  vq_sync #(
    .Width (Width)
  ) u_sync (
    .clk_i,
    .rst_ni,
    .d_i (gray_q),
    .q_o (gray_sync)
  );

  always_comb begin
    for (int unsigned i = 0; i < Width; i++) begin
      count_o[i] = ^(gray_sync >> i);
    end
  end

endmodule
