// Reference watchdog

module vq_ref_watchdog #(
  parameter int unsigned QuietEdges = 8
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic fb_i,
  input  logic arm_i,
  output logic stopped_o,
  output logic stopped_sync_o
);

  localparam int unsigned QuietWidth = $clog2(QuietEdges + 1);

  // Count ref edges in Gray. A single toggle would not do, because in lock every fb
  // edge samples it as it changes and any two samples that resolve differently read as
  // no edge; a Gray count shows at most one such edge in a row. Three bits also keep a
  // slow fb, down to an eighth of ref, from reading a running ref as still.
  logic [2:0] binary_q, gray_q, binary_next;

  assign binary_next = binary_q + 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_next;
      gray_q   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Release the fb side two fb edges after arming; disarming clears it at once,
  // with or without fb
  logic armed_n;

  vq_reset_sync u_arm (
    .clk_i  (fb_i),
    .rst_ni (arm_i),
    .rst_no (armed_n)
  );

  // Sample the ref count on fb
  logic [2:0] seen;

  vq_sync #(
    .Width (3)
  ) u_sync (
    .clk_i  (fb_i),
    .rst_ni (armed_n),
    .d_i    (gray_q),
    .q_o    (seen)
  );

  // Count fb edges on which the ref count has not moved
  logic [2:0]            last_q;
  logic [QuietWidth-1:0] quiet_q;
  logic                  stopped_q;
  logic                  still;

  assign still = (seen == last_q);

  always_ff @(posedge fb_i or negedge armed_n) begin
    if (!armed_n) begin
      last_q    <= '0;
      quiet_q   <= '0;
      stopped_q <= 1'b0;
    end else begin
      last_q <= seen;
      if (!still) begin
        quiet_q <= '0;
      end else if (quiet_q != QuietWidth'(QuietEdges)) begin
        quiet_q <= quiet_q + 1'b1;
      end
      if (still && quiet_q == QuietWidth'(QuietEdges - 1)) begin
        stopped_q <= 1'b1;
      end
    end
  end

  // Flag into the ref domain
  vq_sync u_stopped_sync (
    .clk_i,
    .rst_ni,
    .d_i (stopped_q),
    .q_o (stopped_sync_o)
  );

  assign stopped_o = stopped_q;

endmodule
