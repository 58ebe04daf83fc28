// Reset test of vq_logic

`timescale 1ns / 1ps

module reset_tb;

  import vq_reg_pkg::*;

  localparam real RefHalf = 2.0;
  localparam real FbHalf  = 1.9;

  logic                 clk = 1'b0;
  logic                 rst_n;
  logic                 fb = 1'b0;
  logic                 psel = 1'b0;
  logic                 penable = 1'b0;
  logic                 pwrite = 1'b0;
  logic [AddrWidth-1:0] paddr = '0;
  logic [DataWidth-1:0] pwdata = '0;

  logic [DataWidth-1:0] prdata;
  logic                 pready, pslverr;
  logic [4:0]           band;
  logic [2:0]           p, trim;
  logic                 pump_en, ring_en, bias_en, div_rst_n, vc_lo, vc_mid, vc_hi;

  vq_logic dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .fb_i       (fb),
    .psel_i     (psel),
    .penable_i  (penable),
    .pwrite_i   (pwrite),
    .paddr_i    (paddr),
    .pwdata_i   (pwdata),
    .prdata_o   (prdata),
    .pready_o   (pready),
    .pslverr_o  (pslverr),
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

  // Let ref stop and start again
  bit ref_run = 1'b1;

  always #(RefHalf) if (ref_run) clk = ~clk;

  // Run fb free at a rate unrelated to ref, so the fb domain is busy across every reset
  always #(FbHalf) fb = ~fb;

  // Check the outputs and the watchdog flags behind pump_en_o; a port counts once,
  // however often it is unknown. The flags are checked on their own because the gate
  // can hide an unknown flag while the sequencer holds pump_en low.
  localparam int Ports = 17;
  bit    seen [Ports];
  int    unknown = 0;
  int    checks = 0;
  string phase = "reset held from time 0";

  task automatic judge(int index, string name, logic unknown_bits);
    if (unknown_bits && !seen[index]) begin
      seen[index] = 1'b1;
      unknown++;
      $display("reset: %s unknown at %0.3f ns (%s)", name, $realtime, phase);
    end
  endtask

  task automatic check_outputs();
    checks++;
    judge(0, "prdata_o", $isunknown(prdata));
    judge(1, "pready_o", $isunknown(pready));
    judge(2, "pslverr_o", $isunknown(pslverr));
    judge(3, "band_o", $isunknown(band));
    judge(4, "p_o", $isunknown(p));
    judge(5, "trim_o", $isunknown(trim));
    judge(6, "pump_en_o", $isunknown(pump_en));
    judge(7, "ring_en_o", $isunknown(ring_en));
    judge(8, "bias_en_o", $isunknown(bias_en));
    judge(9, "div_rst_no", $isunknown(div_rst_n));
    judge(10, "vc_lo_o", $isunknown(vc_lo));
    judge(11, "vc_mid_o", $isunknown(vc_mid));
    judge(12, "vc_hi_o", $isunknown(vc_hi));
    judge(13, "one-hot preset", (vc_lo + vc_mid + vc_hi) > 1);
    judge(14, "watchdog flag on fb", $isunknown(dut.u_watchdog.stopped_o));
    judge(15, "watchdog flag on ref", $isunknown(dut.u_watchdog.stopped_sync_o));
    judge(16, "watchdog arm", $isunknown(dut.u_sequencer.watch_o));
  endtask

  // Sample after every edge of either clock, once the reset has been applied
  bit armed = 1'b0;

  always @(posedge clk or negedge clk or posedge fb) begin
    if (armed) begin
      #0.05 check_outputs();
    end
  end

  always @(rst_n) begin
    if (armed) begin
      #0.01 check_outputs();
    end
  end

  // Count the watchdog's trips
  int trips = 0;

  always @(posedge dut.u_watchdog.stopped_o) begin
    trips++;
    $display("reset: watchdog tripped at %0.3f ns (%s)", $realtime, phase);
  end

  // Make an APB3 transfer with no wait state
  task automatic apb(input logic write, input logic [AddrWidth-1:0] address,
                     input logic [DataWidth-1:0] data);
    @(posedge clk);
    #0.5;
    psel    = 1'b1;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge clk);
    #0.5;
    penable = 1'b1;
    @(posedge clk);
    #0.5;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic read_all();
    for (int address = 0; address < 2 ** AddrWidth; address++) begin
      apb(1'b0, AddrWidth'(address), '0);
    end
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    // Hold reset from time 0, then release between clock edges
    rst_n = 1'b0;
    #0.2 armed = 1'b1;
    check_outputs();
    cycles(8);
    phase = "first release";
    #1.3 rst_n = 1'b1;
    cycles(8);
    read_all();

    // Start the sequencer and let it search on the free-running fb
    phase = "running";
    apb(1'b1, DIV_OFFSET, 8'd15);
    apb(1'b1, CTRL_OFFSET, 8'h01);
    cycles(400);
    read_all();

    // Stop ref in the search with fb running, so the watchdog trips, then start it again
    phase = "ref stopped";
    @(negedge clk);
    ref_run = 1'b0;
    #100;
    phase = "ref restarted";
    ref_run = 1'b1;
    cycles(20);
    read_all();

    // Reset again in the middle of the search, off the clock edge
    phase = "reset mid-run";
    #0.7 rst_n = 1'b0;
    cycles(5);
    read_all();
    phase = "second release";
    #1.1 rst_n = 1'b1;
    cycles(8);
    read_all();

    // Search again, stop ref until the watchdog trips, and reset while ref is stopped
    phase = "search before the ref stop";
    apb(1'b1, CTRL_OFFSET, 8'h01);
    cycles(300);
    phase = "reset with ref stopped";
    @(negedge clk);
    ref_run = 1'b0;
    #60 rst_n = 1'b0;
    #40 ref_run = 1'b1;
    cycles(5);
    phase = "third release";
    #1.1 rst_n = 1'b1;
    cycles(8);
    read_all();

    // Write illegal values and unknown offsets after reset, then request standby
    phase = "after reset";
    apb(1'b1, DIV_OFFSET, 8'd3);
    apb(1'b1, 4'hf, 8'hff);
    apb(1'b1, CTRL_OFFSET, 8'h03);
    cycles(600);
    read_all();
    apb(1'b1, CTRL_OFFSET, 8'h01);
    cycles(100);
    read_all();

    $display("reset: %0d checks, %0d outputs unknown, %0d watchdog trips", checks, unknown, trips);
    $display("reset: unknown outputs %0d", unknown);
    $finish;
  end

endmodule
