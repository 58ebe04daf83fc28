// Loop testbench top

module logic_tb
  import vq_reg_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 fb_i,
  input  logic                 psel_i,
  input  logic                 penable_i,
  input  logic                 pwrite_i,
  input  logic [AddrWidth-1:0] paddr_i,
  input  logic [DataWidth-1:0] pwdata_i,
  output logic [DataWidth-1:0] prdata_o,
  output logic                 pready_o,
  output logic                 pslverr_o,

  // Pack the state and every pin of vq_pll in one word, read once a cycle
  output logic [21:0]          observed_o,

  // Show the counts at vc_lo and vc_hi that set the trim code
  output logic [19:0]          slope_counts_o
);

  logic [4:0] band;
  logic [2:0] p, trim;
  logic       pump_en, ring_en, bias_en, div_rst_n, vc_lo, vc_mid, vc_hi;

  vq_logic dut (
    .clk_i,
    .rst_ni,
    .fb_i,
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .band_o     (band),
    .p_o        (p),
    .trim_o     (trim),
    .pump_en_o  (pump_en),
    .ring_en_o  (ring_en),
    .bias_en_o  (bias_en),
    .div_rst_no (div_rst_n),
    .vc_lo_o    (vc_lo),
    .vc_mid_o   (vc_mid),
    .vc_hi_o    (vc_hi)
  );

  assign observed_o = {dut.u_sequencer.state_q, band, p, trim,
                       pump_en, ring_en, bias_en, div_rst_n, vc_lo, vc_mid, vc_hi};

  // The window counter holds the vc_hi count until CLOSE ends
  assign slope_counts_o = {dut.u_sequencer.low_count_q, dut.u_sequencer.count};

endmodule
