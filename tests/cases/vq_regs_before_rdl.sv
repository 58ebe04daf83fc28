// Register block before the SystemRDL map

// The package that rtl/regtool.py wrote from rtl/vq_regs.toml and the hand-written block, as they stood
// before the SystemRDL map, renamed so that they compile beside the present block.

package vq_reg_pkg_before;

  parameter int unsigned AddrWidth = 4;
  parameter int unsigned DataWidth = 8;

  // Register offsets
  parameter logic [AddrWidth-1:0] CTRL_OFFSET = 4'h0;
  parameter logic [AddrWidth-1:0] DIV_OFFSET = 4'h1;
  parameter logic [AddrWidth-1:0] BAND_OFFSET = 4'h2;
  parameter logic [AddrWidth-1:0] STATUS_OFFSET = 4'h3;
  parameter logic [AddrWidth-1:0] LDCFG_OFFSET = 4'h4;
  parameter logic [AddrWidth-1:0] FCOUNT_OFFSET = 4'h5;

  // Reset values and bit classes
  parameter logic [DataWidth-1:0] CTRL_RESVAL = 8'h00;
  parameter logic [DataWidth-1:0] CTRL_RW_MASK = 8'h03;
  parameter logic [DataWidth-1:0] CTRL_W1C_MASK = 8'h00;
  parameter logic [DataWidth-1:0] CTRL_RESERVED_MASK = 8'hfc;
  parameter logic [DataWidth-1:0] DIV_RESVAL = 8'h0c;
  parameter logic [DataWidth-1:0] DIV_RW_MASK = 8'h0f;
  parameter logic [DataWidth-1:0] DIV_W1C_MASK = 8'h00;
  parameter logic [DataWidth-1:0] DIV_RESERVED_MASK = 8'hf0;
  parameter logic [DataWidth-1:0] BAND_RESVAL = 8'h70;
  parameter logic [DataWidth-1:0] BAND_RW_MASK = 8'h00;
  parameter logic [DataWidth-1:0] BAND_W1C_MASK = 8'h00;
  parameter logic [DataWidth-1:0] BAND_RESERVED_MASK = 8'h00;
  parameter logic [DataWidth-1:0] STATUS_RESVAL = 8'h00;
  parameter logic [DataWidth-1:0] STATUS_RW_MASK = 8'h00;
  parameter logic [DataWidth-1:0] STATUS_W1C_MASK = 8'h02;
  parameter logic [DataWidth-1:0] STATUS_RESERVED_MASK = 8'h08;
  parameter logic [DataWidth-1:0] LDCFG_RESVAL = 8'h3d;
  parameter logic [DataWidth-1:0] LDCFG_RW_MASK = 8'h3f;
  parameter logic [DataWidth-1:0] LDCFG_W1C_MASK = 8'h00;
  parameter logic [DataWidth-1:0] LDCFG_RESERVED_MASK = 8'hc0;
  parameter logic [DataWidth-1:0] FCOUNT_RESVAL = 8'h00;
  parameter logic [DataWidth-1:0] FCOUNT_RW_MASK = 8'h00;
  parameter logic [DataWidth-1:0] FCOUNT_W1C_MASK = 8'h00;
  parameter logic [DataWidth-1:0] FCOUNT_RESERVED_MASK = 8'h00;

  // Fields
  parameter int unsigned CTRL_EN_LSB = 0;
  parameter int unsigned CTRL_EN_WIDTH = 1;
  parameter logic [0:0] CTRL_EN_RESVAL = 1'd0;
  parameter int unsigned CTRL_STBY_LSB = 1;
  parameter int unsigned CTRL_STBY_WIDTH = 1;
  parameter logic [0:0] CTRL_STBY_RESVAL = 1'd0;
  parameter int unsigned DIV_N_LSB = 0;
  parameter int unsigned DIV_N_WIDTH = 4;
  parameter logic [3:0] DIV_N_RESVAL = 4'd12;
  parameter int unsigned BAND_BAND_LSB = 0;
  parameter int unsigned BAND_BAND_WIDTH = 5;
  parameter logic [4:0] BAND_BAND_RESVAL = 5'd16;
  parameter int unsigned BAND_TRIM_LSB = 5;
  parameter int unsigned BAND_TRIM_WIDTH = 3;
  parameter logic [2:0] BAND_TRIM_RESVAL = 3'd3;
  parameter int unsigned STATUS_LOCKED_LSB = 0;
  parameter int unsigned STATUS_LOCKED_WIDTH = 1;
  parameter logic [0:0] STATUS_LOCKED_RESVAL = 1'd0;
  parameter int unsigned STATUS_LOL_LSB = 1;
  parameter int unsigned STATUS_LOL_WIDTH = 1;
  parameter logic [0:0] STATUS_LOL_RESVAL = 1'd0;
  parameter int unsigned STATUS_CAL_FAIL_LSB = 2;
  parameter int unsigned STATUS_CAL_FAIL_WIDTH = 1;
  parameter logic [0:0] STATUS_CAL_FAIL_RESVAL = 1'd0;
  parameter int unsigned STATUS_STATE_LSB = 4;
  parameter int unsigned STATUS_STATE_WIDTH = 4;
  parameter logic [3:0] STATUS_STATE_RESVAL = 4'd0;
  parameter int unsigned LDCFG_WINDOW_LSB = 0;
  parameter int unsigned LDCFG_WINDOW_WIDTH = 2;
  parameter logic [1:0] LDCFG_WINDOW_RESVAL = 2'd1;
  parameter int unsigned LDCFG_LIMIT_LSB = 2;
  parameter int unsigned LDCFG_LIMIT_WIDTH = 4;
  parameter logic [3:0] LDCFG_LIMIT_RESVAL = 4'd15;
  parameter int unsigned FCOUNT_COUNT_LSB = 0;
  parameter int unsigned FCOUNT_COUNT_WIDTH = 8;
  parameter logic [7:0] FCOUNT_COUNT_RESVAL = 8'd0;

  typedef enum logic [3:0] {
    StateReset = 4'd0,
    StateBiasWait = 4'd1,
    StateSearch = 4'd2,
    StateClose = 4'd3,
    StateAcquire = 4'd4,
    StateLocked = 4'd5,
    StateStandby = 4'd6,
    StateWake = 4'd7,
    StateCalFail = 4'd8
  } state_e;

  // Offsets that answer without an error
  function automatic logic reg_known(logic [AddrWidth-1:0] addr);
    unique case (addr)
      CTRL_OFFSET, DIV_OFFSET, BAND_OFFSET, STATUS_OFFSET, LDCFG_OFFSET, FCOUNT_OFFSET: reg_known = 1'b1;
      default: reg_known = 1'b0;
    endcase
  endfunction

  // Writes that take effect: a writable register, no reserved bit set, every field in range
  function automatic logic write_legal(logic [AddrWidth-1:0] addr, logic [DataWidth-1:0] data);
    unique case (addr)
      CTRL_OFFSET: write_legal = (data & CTRL_RESERVED_MASK) == '0;
      DIV_OFFSET: write_legal = (data & DIV_RESERVED_MASK) == '0 &&
                                data[3:0] >= 4'd8;
      STATUS_OFFSET: write_legal = (data & STATUS_RESERVED_MASK) == '0;
      LDCFG_OFFSET: write_legal = (data & LDCFG_RESERVED_MASK) == '0 &&
                                  data[5:2] >= 4'd2;
      default: write_legal = 1'b0;
    endcase
  endfunction

endpackage

module vq_regs_before
  import vq_reg_pkg_before::*;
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
