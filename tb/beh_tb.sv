// Behavioural view testbench
`timescale 1ps / 1fs

module beh_tb
  import vq_reg_pkg::*;
#(
  parameter LoopTable = "rtl/beh/loop_tt_0p70v_25c.hex"
);

  localparam real ToleranceS    = 20e-12;
  localparam int  Capture       = 500;
  localparam int  FbSlots       = 4096;
  localparam int  StandbyCycles = 25000;
  localparam real StoppedPs     = 2e6;
  localparam real MovedPs       = 4000.0 / 1.2;

  logic                 clk_i = 1'b0;
  logic                 rst_ni = 1'b1;
  logic                 psel_i = 1'b0;
  logic                 penable_i = 1'b0;
  logic                 pwrite_i = 1'b0;
  logic [AddrWidth-1:0] paddr_i = '0;
  logic [DataWidth-1:0] pwdata_i = '0;
  logic [DataWidth-1:0] prdata_o;
  logic                 pready_o, pslverr_o;
  logic                 ck0, ck90, ck180, ck270;

  vq_pll_beh #(
    .LoopTable (LoopTable)
  ) dut (
    .clk_i,
    .rst_ni,
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .pready_o,
    .pslverr_o,
    .ck0,
    .ck90,
    .ck180,
    .ck270
  );

  // Drive ref, stopped low while running is clear
  bit  running = 1'b1;
  real period_ps = 4000.0;

  initial begin
    forever begin
      #(period_ps / 2.0);
      if (clk_i) clk_i = 1'b0;
      else if (running) clk_i = 1'b1;
    end
  end

  // Print the states as the sequencer visits them
  string  label = "reset";
  string  visited;
  state_e state;
  real    entered_ps;

  always @(dut.u_logic.u_sequencer.state_q) begin
    state = dut.u_logic.u_sequencer.state_q;
    entered_ps = $realtime;
    visited = $sformatf("%0s %0d", visited, state);
    $display("beh: %0s state %0s (%0d) at %0.3f us", label, state.name(), state, $realtime * 1e-6);
  end

  task automatic begin_case(input string name);
    label   = name;
    visited = $sformatf("%0d", state);
    $display("beh: case %0s", name);
  endtask

  task automatic end_states(input string name);
    $display("beh: %0s states = %0s", name, visited);
    visited = $sformatf("%0d", state);
  endtask

  // Make APB3 transfers on ref, as the cocotb harness does
  task automatic transfer(input bit write, input logic [AddrWidth-1:0] offset, input logic [DataWidth-1:0] data,
                          output logic [DataWidth-1:0] value, output logic error);
    @(posedge clk_i);
    psel_i    <= 1'b1;
    penable_i <= 1'b0;
    pwrite_i  <= write;
    paddr_i   <= offset;
    pwdata_i  <= write ? data : '0;
    @(posedge clk_i);
    penable_i <= 1'b1;
    #1;
    if (pready_o !== 1'b1) $fatal(1, "beh: pready low in an access");
    value = prdata_o;
    error = pslverr_o;
    @(posedge clk_i);
    psel_i    <= 1'b0;
    penable_i <= 1'b0;
    pwrite_i  <= 1'b0;
  endtask

  task automatic write(input logic [AddrWidth-1:0] offset, input logic [DataWidth-1:0] data);
    logic [DataWidth-1:0] value;
    logic                 error;
    transfer(1'b1, offset, data, value, error);
    if (error !== 1'b0) $fatal(1, "beh: write of %h to offset %h answered pslverr", data, offset);
  endtask

  task automatic read(input logic [AddrWidth-1:0] offset, output logic [DataWidth-1:0] value);
    logic error;
    transfer(1'b0, offset, '0, value, error);
    if (error !== 1'b0) $fatal(1, "beh: read of offset %h answered pslverr", offset);
  endtask

  task automatic wait_state(input state_e target, input int limit);
    for (int i = 0; i < limit; i++) begin
      if (state == target) return;
      @(posedge clk_i);
      #1;
    end
    if (state != target) begin
      $fatal(1, "beh: %0s still in %0s after %0d cycles, waiting for %0s", label, state.name(), limit, target.name());
    end
  endtask

  // Capture ref and fb edges from the edge that enters a state, and ck0 and ck90 from 1 us after it
  bit  capturing;
  real ref_at [0:Capture-1];
  real fb_at [0:FbSlots-1];
  int  ref_count, fb_count;
  real window_start_ps, window_stop_ps;
  real ck0_first, ck0_last, lag_sum;
  int  ck0_count, lag_count;

  always @(posedge clk_i) begin
    if (capturing && ref_count < Capture && $realtime > ref_at[0]) begin
      ref_at[ref_count] = $realtime;
      ref_count++;
    end
  end

  always @(posedge dut.fb) begin
    if (capturing && fb_count < FbSlots) begin
      fb_at[fb_count] = $realtime;
      fb_count++;
    end
  end

  always @(posedge ck0) begin
    if (capturing && $realtime >= window_start_ps && $realtime < window_stop_ps) begin
      if (ck0_count == 0) ck0_first = $realtime;
      ck0_last = $realtime;
      ck0_count++;
    end
  end

  always @(posedge ck90) begin
    if (capturing && ck0_count > 0 && $realtime < window_stop_ps) begin
      lag_sum += $realtime - ck0_last;
      lag_count++;
    end
  end

  task automatic capture(input real start_ps);
    ref_at[0]       = start_ps;
    ref_count       = 1;
    fb_count        = 0;
    ck0_count       = 0;
    lag_count       = 0;
    lag_sum         = 0.0;
    window_start_ps = start_ps + 1e6;
    window_stop_ps  = start_ps + 2e6;
    capturing       = 1'b1;
    #(start_ps + Capture * period_ps + period_ps / 2.0 - $realtime);
    capturing = 1'b0;
    if (ref_count != Capture) $fatal(1, "beh: %0s caught %0d of %0d ref edges", label, ref_count, Capture);
  endtask

  // Count the time from the first captured edge until the phase error stays within 20 ps,
  // as model.sequence.settled_since does
  function automatic real settle_time_s();
    real error, best;
    bit  found;
    int  index;
    index = 0;
    for (int k = Capture - 1; k >= 0; k--) begin
      found = 1'b0;
      best  = 0.0;
      for (int j = 0; j < fb_count; j++) begin
        error = fb_at[j] - ref_at[k];
        if ((error <= period_ps / 2.0 && error >= -period_ps / 2.0) &&
            (!found || (error < 0 ? -error : error) < (best < 0 ? -best : best))) begin
          best  = error;
          found = 1'b1;
        end
      end
      if (!found || best * 1e-12 > ToleranceS || best * 1e-12 < -ToleranceS) begin
        if (k + 1 >= Capture) return -1.0;
        index = k + 1;
        break;
      end
    end
    return index * period_ps * 1e-12;
  endfunction

  task automatic report_capture(input string name, input string what);
    real settled;
    settled = settle_time_s();
    if (settled < 0) $fatal(1, "beh: %0s: the phase error is not within 20 ps at the end of the capture", name);
    if (ck0_count < 2 || lag_count < 1) $fatal(1, "beh: %0s: ck0 and ck90 did not run in the window", name);
    $display("beh: %0s %0s_us = %0.4f", name, what, settled * 1e6);
    $display("beh: %0s frequency_ghz = %0.6f", name, (ck0_count - 1) / ((ck0_last - ck0_first) * 1e-12) * 1e-9);
    $display("beh: %0s ck90_share = %0.5f", name, lag_sum / lag_count / ((ck0_last - ck0_first) / (ck0_count - 1)));
  endtask

  task automatic report_registers(input string name);
    logic [DataWidth-1:0] value;
    read(BAND_OFFSET, value);
    $display("beh: %0s band = %0d", name, value[4:0]);
    $display("beh: %0s trim = %0d", name, value[7:5]);
    read(STATUS_OFFSET, value);
    $display("beh: %0s status = %0d", name, value);
  endtask

  // Reset off the clock edge
  task automatic reset;
    #(period_ps / 4.0);
    rst_ni = 1'b0;
    repeat (3) @(posedge clk_i);
    #(period_ps / 3.0);
    rst_ni = 1'b1;
    repeat (4) @(posedge clk_i);
  endtask

  // Start cold at a ratio
  task automatic cold_start(input int ratio);
    string name;
    name = $sformatf("cold_%0d", ratio);
    reset();
    begin_case(name);
    write(DIV_OFFSET, DataWidth'(ratio));
    write(CTRL_OFFSET, 8'h01);
    wait_state(StateAcquire, 6000);
    capture(entered_ps);
    wait_state(StateLocked, 2000);
    $display("beh: %0s release_phase = %0.6f", name, dut.released_phase);
    report_capture(name, "lock");
    report_registers(name);
    end_states(name);
  endtask

  // Stand by for 100 us and wake
  task automatic standby_wake;
    real held;
    begin_case("standby");
    write(CTRL_OFFSET, 8'h03);
    wait_state(StateStandby, 400);
    held = dut.v2;
    repeat (StandbyCycles) @(posedge clk_i);
    $display("beh: standby vctrl_drift_mv = %0.3f", (dut.v2 - held) * 1e3);
    end_states("standby");

    begin_case("relock");
    write(CTRL_OFFSET, 8'h01);
    wait_state(StateWake, 400);
    capture(entered_ps);
    wait_state(StateLocked, 400);
    report_capture("relock", "relock");
    report_registers("relock");
    end_states("relock");
  endtask

  // Stop ref for 2 us and start it again
  int  fb_edges, dropped_on;
  bit  counting;

  always @(posedge dut.fb) begin
    if (counting) begin
      fb_edges++;
      if (dropped_on == 0 && dut.pump_en !== 1'b1) dropped_on = fb_edges;
    end
  end

  task automatic reference_stop;
    real restarted;
    logic [DataWidth-1:0] value;
    begin_case("reference_stop");
    @(posedge clk_i);
    @(negedge clk_i);
    running    = 1'b0;
    fb_edges   = 0;
    dropped_on = 0;
    counting   = 1'b1;
    #(StoppedPs);
    counting = 1'b0;
    $display("beh: reference_stop fb_edges = %0d", fb_edges);
    $display("beh: reference_stop pump_off_fb_edge = %0d", dropped_on);
    running = 1'b1;
    @(posedge clk_i);
    restarted = $realtime;
    wait_state(StateSearch, 16);
    wait_state(StateAcquire, 6000);
    capture(entered_ps);
    wait_state(StateLocked, 2000);
    $display("beh: reference_stop locked_after_us = %0.4f", (entered_ps - restarted) * 1e-6);
    report_capture("reference_stop", "lock");
    report_registers("reference_stop");
    end_states("reference_stop");
  endtask

  // Move ref 20 % up, beyond the band's reach at N = 12, so that the lock windows miss
  task automatic reference_move;
    real moved;
    logic [DataWidth-1:0] value;
    begin_case("reference_move");
    write(STATUS_OFFSET, 8'h02);
    read(STATUS_OFFSET, value);
    $display("beh: reference_move status_before = %0d", value);
    @(negedge clk_i);
    period_ps = MovedPs;
    moved     = $realtime;
    wait_state(StateSearch, 2000);
    $display("beh: reference_move lol_after_us = %0.4f", ($realtime - moved) * 1e-6);
    wait_state(StateAcquire, 6000);
    capture(entered_ps);
    wait_state(StateLocked, 2000);
    $display("beh: reference_move locked_after_us = %0.4f", (entered_ps - moved) * 1e-6);
    report_capture("reference_move", "lock");
    report_registers("reference_move");
    end_states("reference_move");
  endtask

  initial begin
    $display("beh: loop table %0s", LoopTable);
    repeat (4) @(posedge clk_i);
    cold_start(8);
    cold_start(15);
    cold_start(12);
    standby_wake();
    reference_stop();
    reference_move();
    $display("beh: done at %0.3f us", $realtime * 1e-6);
    $finish;
  end

endmodule
