// vane-quad logic

module vq_logic
  import vq_reg_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 fb_i,

  // APB3
  input  logic                 psel_i,
  input  logic                 penable_i,
  input  logic                 pwrite_i,
  input  logic [AddrWidth-1:0] paddr_i,
  input  logic [DataWidth-1:0] pwdata_i,
  output logic [DataWidth-1:0] prdata_o,
  output logic                 pready_o,
  output logic                 pslverr_o,

  // Pins of vq_pll
  output logic [4:0]           band_o,
  output logic [2:0]           p_o,
  output logic [2:0]           trim_o,
  output logic                 pump_en_o,
  output logic                 ring_en_o,
  output logic                 bias_en_o,
  output logic                 div_rst_no,
  output logic                 vc_lo_o,
  output logic                 vc_mid_o,
  output logic                 vc_hi_o
);

  localparam int unsigned CountWidth = 10;

  // Release the reset on ref
  logic rst_n;

  vq_reset_sync u_reset (
    .clk_i,
    .rst_ni,
    .rst_no (rst_n)
  );

  // Count fb edges
  logic [CountWidth-1:0] fb_count;

  vq_fb_counter #(
    .Width (CountWidth)
  ) u_fb_counter (
    .clk_i,
    .rst_ni    (rst_n),
    .fb_i,
    .fb_rst_ni (rst_ni),
    .count_o   (fb_count)
  );

  // Decode the registers
  logic       en, stby;
  logic [3:0] div, limit;
  logic [1:0] window;
  state_e     state;
  logic       lol;
  logic [7:0] fcount;

  vq_regs u_regs (
    .clk_i,
    .rst_ni    (rst_n),
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .en_o      (en),
    .stby_o    (stby),
    .div_o     (div),
    .window_o  (window),
    .limit_o   (limit),
    .state_i   (state),
    .lol_set_i (lol),
    .band_i    (band_o),
    .trim_i    (trim_o),
    .fcount_i  (fcount)
  );

  // Watch for a stopped reference on fb
  logic watch, stopped, stopped_sync;

  vq_ref_watchdog u_watchdog (
    .clk_i,
    .rst_ni         (rst_n),
    .fb_i,
    .arm_i          (watch),
    .stopped_o      (stopped),
    .stopped_sync_o (stopped_sync)
  );

  // Run the sequence
  logic pump_en;

  vq_sequencer #(
    .CountWidth (CountWidth)
  ) u_sequencer (
    .clk_i,
    .rst_ni        (rst_n),
    .en_i          (en),
    .stby_i        (stby),
    .div_i         (div),
    .window_i      (window),
    .limit_i       (limit),
    .fb_count_i    (fb_count),
    .ref_stopped_i (stopped_sync),
    .watch_o       (watch),
    .state_o       (state),
    .lol_o         (lol),
    .fcount_o      (fcount),
    .band_o,
    .p_o,
    .trim_o,
    .pump_en_o     (pump_en),
    .ring_en_o,
    .bias_en_o,
    .div_rst_no,
    .vc_lo_o,
    .vc_mid_o,
    .vc_hi_o
  );

  // Drop the pump from the fb domain as soon as ref stops. The flag clears only after
  // the sequencer has taken pump_en low, so the gate never passes a glitch.
  assign pump_en_o = pump_en & ~stopped;

endmodule
