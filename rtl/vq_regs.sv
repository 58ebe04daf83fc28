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

  // Decode the access phase
  logic access, known, legal, write;

  assign access    = psel_i & penable_i;
  assign known     = reg_known(paddr_i);
  assign legal     = write_legal(paddr_i, pwdata_i);
  assign write     = access & pwrite_i & legal;
  assign pready_o  = 1'b1;
  assign pslverr_o = access & (pwrite_i ? !legal : !known);

  // Store the writable fields
  logic [DataWidth-1:0] ctrl_q, div_q, ldcfg_q;
  logic                 lol_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q  <= CTRL_RESVAL;
      div_q   <= DIV_RESVAL;
      ldcfg_q <= LDCFG_RESVAL;
    end else if (write) begin
      unique case (paddr_i)
        CTRL_OFFSET:  ctrl_q  <= pwdata_i & CTRL_RW_MASK;
        DIV_OFFSET:   div_q   <= pwdata_i & DIV_RW_MASK;
        LDCFG_OFFSET: ldcfg_q <= pwdata_i & LDCFG_RW_MASK;
        default: ;
      endcase
    end
  end

  // Hold loss of lock until cleared; a new event wins over a clear in the same cycle
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lol_q <= STATUS_LOL_RESVAL;
    end else if (lol_set_i) begin
      lol_q <= 1'b1;
    end else if (write && paddr_i == STATUS_OFFSET && pwdata_i[STATUS_LOL_LSB]) begin
      lol_q <= 1'b0;
    end
  end

  // Drive the read data
  logic [DataWidth-1:0] status;

  always_comb begin
    status = '0;
    status[STATUS_LOCKED_LSB]                        = (state_i == StateLocked);
    status[STATUS_LOL_LSB]                           = lol_q;
    status[STATUS_CAL_FAIL_LSB]                      = (state_i == StateCalFail);
    status[STATUS_STATE_LSB +: STATUS_STATE_WIDTH]   = state_i;
  end

  always_comb begin
    prdata_o = '0;
    if (psel_i && !pwrite_i) begin
      unique case (paddr_i)
        CTRL_OFFSET:   prdata_o = ctrl_q;
        DIV_OFFSET:    prdata_o = div_q;
        BAND_OFFSET:   prdata_o = {trim_i, band_i};
        STATUS_OFFSET: prdata_o = status;
        LDCFG_OFFSET:  prdata_o = ldcfg_q;
        FCOUNT_OFFSET: prdata_o = fcount_i;
        default:       prdata_o = '0;
      endcase
    end
  end

  assign en_o     = ctrl_q[CTRL_EN_LSB];
  assign stby_o   = ctrl_q[CTRL_STBY_LSB];
  assign div_o    = div_q[DIV_N_LSB +: DIV_N_WIDTH];
  assign window_o = ldcfg_q[LDCFG_WINDOW_LSB +: LDCFG_WINDOW_WIDTH];
  assign limit_o  = ldcfg_q[LDCFG_LIMIT_LSB +: LDCFG_LIMIT_WIDTH];

endmodule
