// Register block against the block before the SystemRDL map

`timescale 1ns / 1ps

module regs_compare_tb;

  import vq_reg_pkg::*;

  localparam int Transfers = 20000;
  localparam int ResetEvery = 2500;

  logic                 clk = 1'b0;
  logic                 rst_n = 1'b0;
  logic                 psel = 1'b0;
  logic                 penable = 1'b0;
  logic                 pwrite = 1'b0;
  logic [AddrWidth-1:0] paddr = '0;
  logic [DataWidth-1:0] pwdata = '0;

  vq_reg_pkg_before::state_e state = vq_reg_pkg_before::StateReset;
  logic                      lol_set = 1'b0;
  logic [4:0]                band = '0;
  logic [2:0]                trim = '0;
  logic [7:0]                fcount = '0;

  logic [DataWidth-1:0] prdata, prdata_before;
  logic                 pready, pready_before, pslverr, pslverr_before;
  logic                 en, en_before, stby, stby_before;
  logic [3:0]           div, div_before, limit, limit_before;
  logic [1:0]           window, window_before;

  vq_regs u_regs (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .psel_i    (psel),
    .penable_i (penable),
    .pwrite_i  (pwrite),
    .paddr_i   (paddr),
    .pwdata_i  (pwdata),
    .prdata_o  (prdata),
    .pready_o  (pready),
    .pslverr_o (pslverr),
    .en_o      (en),
    .stby_o    (stby),
    .div_o     (div),
    .window_o  (window),
    .limit_o   (limit),
    .state_i   (state),
    .lol_set_i (lol_set),
    .band_i    (band),
    .trim_i    (trim),
    .fcount_i  (fcount)
  );

  vq_regs_before u_before (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .psel_i    (psel),
    .penable_i (penable),
    .pwrite_i  (pwrite),
    .paddr_i   (paddr),
    .pwdata_i  (pwdata),
    .prdata_o  (prdata_before),
    .pready_o  (pready_before),
    .pslverr_o (pslverr_before),
    .en_o      (en_before),
    .stby_o    (stby_before),
    .div_o     (div_before),
    .window_o  (window_before),
    .limit_o   (limit_before),
    .state_i   (state),
    .lol_set_i (lol_set),
    .band_i    (band),
    .trim_i    (trim),
    .fcount_i  (fcount)
  );

  always #2.0 clk = ~clk;

  int seed = 1;
  bit comparing = 1'b1;
  int cycles = 0;
  int mismatches = 0;
  int setup_reads = 0;
  int transfers = 0;
  int writes_taken = 0;
  int errors = 0;

  // Move the sequencer's side at random, LOL events rarely
  always @(posedge clk) begin
    #0.5;
    state   = vq_reg_pkg_before::state_e'($random(seed) % 16);
    lol_set = ($random(seed) % 16) == 0;
    band    = 5'($random(seed));
    trim    = 3'($random(seed));
    fcount  = 8'($random(seed));
  end

  // Compare both blocks in the middle of every cycle
  task automatic compare(input string name, input int value, input int expected);
    if (value !== expected) begin
      mismatches++;
      if (mismatches <= 20) begin
        $display("regs: %s differs at %0.1f ns: %0h, before %0h (psel %b penable %b pwrite %b paddr %h pwdata %h)",
                 name, $realtime, value, expected, psel, penable, pwrite, paddr, pwdata);
      end
    end
  endtask

  always @(negedge clk) if (comparing) begin
    cycles++;
    compare("en_o", en, en_before);
    compare("stby_o", stby, stby_before);
    compare("div_o", div, div_before);
    compare("window_o", window, window_before);
    compare("limit_o", limit, limit_before);
    compare("pready_o", pready, pready_before);
    compare("pslverr_o", pslverr, pslverr_before);
    if (psel && penable) begin
      compare("prdata_o", prdata, prdata_before);
    end else if (prdata !== prdata_before) begin
      setup_reads++;
    end
  end

  // Pick a known offset most of the time, and data that is often legal
  function automatic logic [AddrWidth-1:0] pick_address();
    if ($random(seed) % 4 != 0) begin
      return AddrWidth'(($random(seed) & 32'h7fff_ffff) % 6);
    end
    return AddrWidth'($random(seed));
  endfunction

  function automatic logic [DataWidth-1:0] pick_data(input logic [AddrWidth-1:0] address);
    logic [DataWidth-1:0] data = DataWidth'($random(seed));
    if ($random(seed) % 2 == 0) begin
      unique case (address)
        CTRL_OFFSET:   data &= ~CTRL_RESERVED_MASK;
        DIV_OFFSET:    data &= ~DIV_RESERVED_MASK;
        STATUS_OFFSET: data &= ~STATUS_RESERVED_MASK;
        LDCFG_OFFSET:  data &= ~LDCFG_RESERVED_MASK;
        default: ;
      endcase
    end
    return data;
  endfunction

  // Make one APB3 transfer from half a nanosecond after an edge, with idle cycles after it
  // that carry random address and data
  task automatic transfer(input int idle);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = $random(seed) % 2 == 0;
    paddr   = pick_address();
    pwdata  = pick_data(paddr);
    @(posedge clk);
    #0.5;
    penable = 1'b1;
    @(negedge clk);
    transfers++;
    errors += pslverr;
    writes_taken += pwrite & ~pslverr;
    @(posedge clk);
    #0.5;
    penable = 1'b0;
    repeat (idle) begin
      psel   = 1'b0;
      pwrite = $random(seed) % 2 == 0;
      paddr  = AddrWidth'($random(seed));
      pwdata = DataWidth'($random(seed));
      @(posedge clk);
      #0.5;
    end
  endtask

  // Hold reset between transfers, asserted and released off the clock edge
  task automatic reset_pulse();
    psel = 1'b0;
    #0.7 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1.1 rst_n = 1'b1;
    @(posedge clk);
    #0.5;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #1.3 rst_n = 1'b1;
    @(posedge clk);
    #0.5;
    for (int index = 0; index < Transfers; index++) begin
      if (index % ResetEvery == ResetEvery - 1) begin
        reset_pulse();
      end
      transfer(($random(seed) & 32'h7fff_ffff) % 3);
      if (index % 5000 == 4999) begin
        $display("regs: %0d transfers, %0d mismatches so far", index + 1, mismatches);
      end
    end

    $display("regs: %0d cycles, %0d transfers, %0d writes taken, %0d error answers", cycles, transfers,
             writes_taken, errors);
    $display("regs: prdata differs outside the access phase in %0d cycles", setup_reads);
    $display("regs: mismatches %0d", mismatches);

    // Read while the block is held in reset, which waits for the release
    comparing = 1'b0;
    psel  = 1'b0;
    rst_n = 1'b0;
    @(posedge clk);
    #0.5;
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = LDCFG_OFFSET;
    @(posedge clk);
    #0.5;
    penable = 1'b1;
    repeat (3) @(posedge clk);
    #0.5;
    $display("regs: read in reset, pready %b after three access cycles", pready);
    #1.0 rst_n = 1'b1;
    for (int wait_cycles = 1; wait_cycles <= 4; wait_cycles++) begin
      @(negedge clk);
      if (pready) begin
        $display("regs: read in reset ends %0d cycles after the release with data %h, pslverr %b",
                 wait_cycles, prdata, pslverr);
        break;
      end
    end
    $finish;
  end

endmodule
