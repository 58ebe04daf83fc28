// APB3 register block

module vq_regs
  import vq_reg_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // APB3, on the ref clock
  input  logic                 psel_i,
  input  logic                 penable_i,
  input  logic                 pwrite_i,
  input  logic [AddrWidth-1:0] paddr_i,
  input  logic [DataWidth-1:0] pwdata_i,
  output logic [DataWidth-1:0] prdata_o,
  output logic                 pready_o,
  output logic                 pslverr_o,

  // Controls to the sequencer
  output logic                 en_o,
  output logic                 stby_o,
  output logic [3:0]           div_o,
  output logic [1:0]           window_o,
  output logic [3:0]           limit_o,

  // Status from the sequencer
  input  state_e               state_i,
  input  logic                 lol_set_i,
  input  logic [4:0]           band_i,
  input  logic [2:0]           trim_i,
  input  logic [7:0]           fcount_i
);

  // Check reserved bits and field ranges
  logic fits;

  always_comb begin
    unique case (paddr_i)
      CTRL_OFFSET:   fits = (pwdata_i & CTRL_RESERVED_MASK) == '0;
      DIV_OFFSET:    fits = (pwdata_i & DIV_RESERVED_MASK) == '0 &&
                            pwdata_i[DIV_N_LSB +: DIV_N_WIDTH] >= DIV_N_MIN;
      STATUS_OFFSET: fits = (pwdata_i & STATUS_RESERVED_MASK) == '0;
      LDCFG_OFFSET:  fits = (pwdata_i & LDCFG_RESERVED_MASK) == '0 &&
                            pwdata_i[LDCFG_LIMIT_LSB +: LDCFG_LIMIT_WIDTH] >= LDCFG_LIMIT_MIN;
      default:       fits = 1'b1;
    endcase
  end

  // Keep refused writes from the generated block. The refusal is also held from the edge that ends
  // the setup phase, so that pready_o and pslverr_o leave no path from pwdata_i to the outputs.
  logic access, refused, refused_q;

  assign access  = psel_i & penable_i;
  assign refused = pwrite_i & ~fits;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      refused_q <= 1'b0;
    end else if (psel_i) begin
      refused_q <= refused;
    end
  end

  // Generated block
  vq_regs_csr_pkg::vq_regs__in_t  hwif_in;
  vq_regs_csr_pkg::vq_regs__out_t hwif_out;
  logic [DataWidth-1:0]           csr_prdata;
  logic                           csr_pready, csr_pslverr;

  vq_regs_csr u_csr (
    .clk           (clk_i),
    .arst_n        (rst_ni),
    .s_apb_psel    (psel_i & ~refused),
    .s_apb_penable (penable_i),
    .s_apb_pwrite  (pwrite_i),
    .s_apb_paddr   (paddr_i),
    .s_apb_pwdata  (pwdata_i),
    .s_apb_pready  (csr_pready),
    .s_apb_prdata  (csr_prdata),
    .s_apb_pslverr (csr_pslverr),
    .hwif_in,
    .hwif_out
  );

  // Answer in the first access cycle. The generated block's read mux follows its last address,
  // so its data is passed on only in the access phase of a read.
  assign pready_o  = ~access | refused_q | csr_pready;
  assign pslverr_o = access & (refused_q | csr_pslverr);
  assign prdata_o  = access & ~pwrite_i ? csr_prdata : '0;

  // Status from the sequencer
  assign hwif_in.BAND.BAND.next       = band_i;
  assign hwif_in.BAND.TRIM.next       = trim_i;
  assign hwif_in.STATUS.LOCKED.next   = state_i == StateLocked;
  assign hwif_in.STATUS.LOL.hwset     = lol_set_i;
  assign hwif_in.STATUS.CAL_FAIL.next = state_i == StateCalFail;
  assign hwif_in.STATUS.STATE.next    = state_i;
  assign hwif_in.FCOUNT.COUNT.next    = fcount_i;

  // Controls to the sequencer
  assign en_o     = hwif_out.CTRL.EN.value;
  assign stby_o   = hwif_out.CTRL.STBY.value;
  assign div_o    = hwif_out.DIV.N.value;
  assign window_o = hwif_out.LDCFG.WINDOW.value;
  assign limit_o  = hwif_out.LDCFG.LIMIT.value;

endmodule
