// vane-quad behavioural view, real-valued, not for synthesis
`timescale 1ps / 1fs

module vq_pll_beh
  import vq_reg_pkg::*;
#(
  parameter LoopTable = "rtl/beh/loop_tt_0p70v_25c.hex"
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,

  // APB3
  input  logic                 psel_i,
  input  logic                 penable_i,
  input  logic                 pwrite_i,
  input  logic [AddrWidth-1:0] paddr_i,
  input  logic [DataWidth-1:0] pwdata_i,
  output logic [DataWidth-1:0] prdata_o,
  output logic                 pready_o,
  output logic                 pslverr_o,

  // Four phases
  output logic                 ck0,
  output logic                 ck90,
  output logic                 ck180,
  output logic                 ck270
);

  localparam int MaxPoints = 64;
  localparam int Bands     = 32;
  localparam int Scalars   = 16;
  localparam int MaxWords  = Scalars + MaxPoints * (Bands + 1) + 2 * MaxPoints + 1;

  localparam logic [63:0] Magic = 64'h76716c6f6f703031;
  localparam logic [63:0] Ended = 64'h0000000000656e64;

  // Instantiate the logic as built
  logic [4:0] band;
  logic [2:0] p, trim;
  logic       pump_en, ring_en, bias_en, div_rst_n, vc_lo, vc_mid, vc_hi;
  logic       fb;

  vq_logic u_logic (
    .clk_i,
    .rst_ni,
    .fb_i       (fb),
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

  // Read the corner's loop table
  logic [63:0] words [0:MaxWords-1];
  string       corner;
  int          points, pump_points;
  real         vdd, vlo, vhi, vref;
  real         r_ohm, c1_f, c2_f, preset_ohm, leakage_a, wake_s, fb_delay_s, offset_s, gain_ratio;
  real         volts [0:MaxPoints-1];
  real         hertz [0:Bands*MaxPoints-1];
  real         pump_volts [0:MaxPoints-1];
  real         pump_amps [0:MaxPoints-1];
  bit          loaded;

  function automatic real number(int index, real unit);
    real value;
    value = $signed(words[index]);
    return value * unit;
  endfunction

  task automatic load;
    int    handle, count, code;
    string line;
    logic [63:0] value;

    // Find the corner and count the words
    handle = $fopen(LoopTable, "r");
    if (handle == 0) $fatal(1, "vq_pll_beh: cannot open the loop table %0s", LoopTable);
    count = 0;
    corner = "";
    while (!$feof(handle)) begin
      line = "";
      code = $fgets(line, handle);
      if (line.len() == 0) continue;
      if ($sscanf(line, "// corner %s", corner) == 1) continue;
      if ($sscanf(line, "%h", value) == 1) count++;
    end
    $fclose(handle);
    if (count < Scalars || count > MaxWords) begin
      $fatal(1, "vq_pll_beh: %0s holds %0d words, not a loop table", LoopTable, count);
    end
    if (corner == "") $fatal(1, "vq_pll_beh: %0s names no corner", LoopTable);
    $readmemh(LoopTable, words, 0, count - 1);

    // Check the layout
    if (words[0] !== Magic) $fatal(1, "vq_pll_beh: %0s is not a loop table", LoopTable);
    points      = int'(words[1]);
    pump_points = int'(words[2]);
    if ((^words[1]) === 1'bx || (^words[2]) === 1'bx || points < 2 || points > MaxPoints ||
        pump_points < 1 || pump_points > MaxPoints) begin
      $fatal(1, "vq_pll_beh: %0s gives %0d control voltages and %0d pump points", LoopTable, points, pump_points);
    end
    if (count != Scalars + points * (Bands + 1) + 2 * pump_points + 1 || words[count - 1] !== Ended) begin
      $fatal(1, "vq_pll_beh: %0s is cut short or garbled (%0d words)", LoopTable, count);
    end
    for (int i = 0; i < count; i++) begin
      if ((^words[i]) === 1'bx) $fatal(1, "vq_pll_beh: word %0d of %0s is unknown", i, LoopTable);
    end

    // Scale to SI units
    vdd        = number(3, 1e-9);
    vlo        = number(4, 1e-9);
    vhi        = number(5, 1e-9);
    vref       = number(6, 1e-9);
    r_ohm      = number(7, 1e-3);
    c1_f       = number(8, 1e-18);
    c2_f       = number(9, 1e-18);
    preset_ohm = number(10, 1e-3);
    leakage_a  = number(11, 1e-15);
    wake_s     = number(12, 1e-15);
    fb_delay_s = number(13, 1e-15);
    offset_s   = number(14, 1e-15);
    gain_ratio = number(15, 1e-6);
    for (int k = 0; k < points; k++) begin
      volts[k] = number(Scalars + k, 1e-9);
      if (k > 0 && volts[k] <= volts[k - 1]) $fatal(1, "vq_pll_beh: control voltages of %0s do not rise", LoopTable);
    end
    for (int b = 0; b < Bands; b++) begin
      for (int k = 0; k < points; k++) begin
        hertz[b * MaxPoints + k] = number(Scalars + points * (b + 1) + k, 1.0);
      end
    end
    for (int k = 0; k < pump_points; k++) begin
      pump_volts[k] = number(Scalars + points * (Bands + 1) + 2 * k, 1e-9);
      pump_amps[k]  = number(Scalars + points * (Bands + 1) + 2 * k + 1, 1e-15);
    end
    if (r_ohm <= 0 || c1_f <= 0 || c2_f <= 0 || preset_ohm <= 0 || gain_ratio <= 0 || vdd <= 0) begin
      $fatal(1, "vq_pll_beh: %0s holds a filter value that is not positive", LoopTable);
    end
    $display("vq_pll_beh: loop table of corner %0s, %0d control voltages from %0.3f to %0.3f V", corner, points,
             volts[0], volts[points - 1]);
  endtask

  // Set the filter's constants, with and without the preset's conductance
  real w1, w2, inverse_total, inverse_tau;
  real preset_g, l1, l2, inverse_split, m00, m01, m10, m11;

  task setup_filter;
    real alpha, beta, gamma, trace, root;
    w1            = c1_f / (c1_f + c2_f);
    w2            = c2_f / (c1_f + c2_f);
    inverse_total = 1.0 / (c1_f + c2_f);
    inverse_tau   = (c1_f + c2_f) / (r_ohm * c1_f * c2_f);
    preset_g      = 1.0 / preset_ohm;
    alpha         = preset_g / c2_f;
    beta          = 1.0 / (r_ohm * c2_f);
    gamma         = 1.0 / (r_ohm * c1_f);
    trace         = -(alpha + beta + gamma);
    root          = $sqrt(trace * trace - 4.0 * alpha * gamma);
    l1            = (trace + root) / 2.0;
    l2            = (trace - root) / 2.0;
    inverse_split = 1.0 / (l1 - l2);
    m00           = -(alpha + beta);
    m01           = beta;
    m10           = gamma;
    m11           = -gamma;
  endtask

  // Loop state at the last event
  real    last_s;
  real    v2, v1;
  real    theta;
  longint quarter;
  bit     ring_active, running;
  real    ring_start_s;
  bit     divider_on;
  longint next_fb, fall_at;
  int     detector, pulse_sign;
  real    pulse_start_s;
  int     ring_band, ring_ratio, pump_trim;
  bit     pump_on, bias_on, presetting;
  real    preset_level;
  real    released_phase;

  // Current a - g * vctrl into the vctrl node, held between events
  real drive_a, drive_g, split_final, level;

  // Look up the ring's frequency and its rate of change in the segment that holds vctrl
  real freq, chirp;
  real segment_low, segment_high, segment_v, segment_f, segment_slope;

  task find_segment;
    int base;
    base = ring_band * MaxPoints;
    if (v2 < volts[0]) begin
      segment_low   = -1e9;
      segment_high  = volts[0];
      segment_v     = volts[0];
      segment_f     = hertz[base];
      segment_slope = 0.0;
    end else if (v2 >= volts[points - 1]) begin
      segment_low   = volts[points - 1];
      segment_high  = 1e9;
      segment_v     = volts[points - 1];
      segment_f     = hertz[base + points - 1];
      segment_slope = 0.0;
    end else begin
      for (int k = 0; k < points - 1; k++) begin
        if (v2 < volts[k + 1]) begin
          segment_low   = volts[k];
          segment_high  = volts[k + 1];
          segment_v     = volts[k];
          segment_f     = hertz[base + k];
          segment_slope = (hertz[base + k + 1] - hertz[base + k]) / (volts[k + 1] - volts[k]);
          break;
        end
      end
    end
  endtask

  task rate;
    if (v2 < segment_low || v2 >= segment_high) find_segment();
    freq  = segment_f + segment_slope * (v2 - segment_v);
    chirp = segment_slope * (drive_a - drive_g * v2 - (v2 - v1) / r_ohm) / c2_f;
  endtask

  // Scale the pump current by its trim, held at the curve's ends
  function real pump_current(input real vctrl, input int code);
    real current;
    current = pump_amps[pump_points - 1];
    if (vctrl < pump_volts[0]) begin
      current = pump_amps[0];
    end else begin
      for (int k = 1; k < pump_points; k++) begin
        if (vctrl < pump_volts[k]) begin
          current = pump_amps[k - 1] + (pump_amps[k] - pump_amps[k - 1]) * (vctrl - pump_volts[k - 1]) /
                    (pump_volts[k] - pump_volts[k - 1]);
          break;
        end
      end
    end
    pump_current = current * (5 + code) / 8.0;
  endfunction

  // Step the filter exactly under the held drive, within the rails
  task step_filter(input real dt);
    real mean, split, e1, e2, pp, qq, y2, y1;
    if (drive_g == 0.0) begin
      mean  = w1 * v1 + w2 * v2 + drive_a * dt * inverse_total;
      split = split_final + (v2 - v1 - split_final) * $exp(-dt * inverse_tau);
      v2    = mean + split * w1;
      v1    = mean - split * w2;
    end else begin
      y2 = v2 - level;
      y1 = v1 - level;
      e1 = $exp(l1 * dt);
      e2 = $exp(l2 * dt);
      pp = (l1 * e2 - l2 * e1) * inverse_split;
      qq = (e1 - e2) * inverse_split;
      v2 = level + pp * y2 + qq * (m00 * y2 + m01 * y1);
      v1 = level + pp * y1 + qq * (m10 * y2 + m11 * y1);
    end
    if (v2 < 0.0) v2 = 0.0;
    else if (v2 > vdd) v2 = vdd;
    if (v1 < 0.0) v1 = 0.0;
    else if (v1 > vdd) v1 = vdd;
  endtask

  // Bring the loop to the present time. The ring's phase takes the frequency and its
  // slope at the last event, which is exact to second order over the quarter cycle
  // or less between events.
  task advance;
    real now_s, dt;
    now_s = $realtime * 1e-12;
    dt    = now_s - last_s;
    if (dt <= 0.0) return;
    if (running) theta = theta + dt * (freq + 0.5 * chirp * dt);
    step_filter(dt);
    last_s = now_s;
    rate();
  endtask

  // Hold the drive from the pump, the hold leakage and the preset switch
  task latch_drive;
    real current;
    current = 0.0;
    if (pump_on) begin
      if (bias_on && detector != 0) current = detector * pump_current(v2, pump_trim);
    end else begin
      current = leakage_a;
    end
    if (presetting) begin
      drive_a = current + preset_level * preset_g;
      drive_g = preset_g;
      level   = preset_level + current / preset_g;
    end else begin
      drive_a = current;
      drive_g = 0.0;
    end
    split_final = drive_a * r_ohm * w1;
    rate();
  endtask

  // Add the detector and pump's charge beyond Icp times the width as a pulse ends
  task pulse_end;
    real width, charge;
    if (detector == pulse_sign) return;
    if (pulse_sign != 0 && pump_on && bias_on && gain_ratio != 1.0) begin
      width  = pulse_sign * (last_s - pulse_start_s);
      charge = pump_current(v2, pump_trim) * (gain_ratio - 1.0) * 10e-12 * $tanh(width / 10e-12);
      v2     = v2 + charge / c2_f;
      if (v2 < 0.0) v2 = 0.0;
      else if (v2 > vdd) v2 = vdd;
    end
    pulse_sign    = detector;
    pulse_start_s = last_s;
  endtask

  // Hold divider edges in flight through the divider's delay, each at a time or -1
  real rise_s, landing_s, fall_s;

  task post(inout real slot, input real at_s);
    if (slot >= 0.0) $fatal(1, "vq_pll_beh: a divider edge is still in flight after %0t", $realtime);
    slot = at_s;
  endtask

  // Drive the clocks from the quarter count
  task show_quarter;
    case (quarter & 3)
      0: begin ck0 = 1'b1; ck180 = 1'b0; end
      1: begin ck90 = 1'b1; ck270 = 1'b0; end
      2: begin ck0 = 1'b0; ck180 = 1'b1; end
      default: begin ck90 = 1'b0; ck270 = 1'b1; end
    endcase
  endtask

  // Cross a quarter boundary, and send the divider's edges on its counts
  task quarter_step;
    quarter = quarter + 1;
    theta   = quarter / 4.0;
    show_quarter();
    if (!divider_on) return;
    if (quarter == next_fb) begin
      post(rise_s, last_s + fb_delay_s);
      post(landing_s, last_s + (fb_delay_s > offset_s ? fb_delay_s - offset_s : 0.0));
      fall_at = quarter + 2 * ring_ratio;
      next_fb = next_fb + 4 * ring_ratio;
    end
    if (quarter == fall_at) post(fall_s, last_s + fb_delay_s);
  endtask

  // Choose the next internal event
  typedef enum int {
    EventNone,
    EventRingStart,
    EventQuarter,
    EventRise,
    EventLanding,
    EventFall
  } event_e;

  event_e next_kind;
  real    next_s;

  task consider(input event_e kind, input real at_s);
    if (at_s >= 0.0 && (next_kind == EventNone || at_s < next_s)) begin
      next_kind = kind;
      next_s    = at_s;
    end
  endtask

  task schedule;
    real share, square;
    next_kind = EventNone;
    next_s    = 0.0;
    consider(EventRise, rise_s);
    consider(EventLanding, landing_s);
    consider(EventFall, fall_s);
    if (ring_active && !running) begin
      consider(EventRingStart, ring_start_s);
    end else if (running && freq > 0.0) begin
      share  = (quarter + 1) / 4.0 - theta;
      if (share < 0.0) share = 0.0;
      square = freq * freq + 2.0 * chirp * share;
      consider(EventQuarter, last_s + 2.0 * share / (freq + (square > 0.0 ? $sqrt(square) : 0.0)));
    end
  endtask

  task fire;
    advance();
    case (next_kind)
      EventRingStart: begin
        running = 1'b1;
        ck0     = 1'b1;
        ck90    = 1'b0;
        ck180   = 1'b0;
        ck270   = 1'b1;
      end
      EventQuarter: quarter_step();
      EventRise: begin
        rise_s = -1.0;
        fb     = 1'b1;
      end
      EventFall: begin
        fall_s = -1.0;
        fb     = 1'b0;
      end
      EventLanding: begin
        landing_s = -1.0;
        detector  = (detector > 0) ? 0 : -1;
        pulse_end();
        latch_drive();
      end
      default: ;
    endcase
  endtask

  // Check the pins held over a ref period: one preset at most, and none with the pump
  bit warned;

  task check_pins;
    if (!warned && vc_lo + vc_mid + vc_hi + (pump_en === 1'b1) > 1) begin
      $error("vq_pll_beh: vc_lo, vc_mid, vc_hi and pump_en read %b%b%b%b at %0t", vc_lo, vc_mid, vc_hi, pump_en,
             $realtime);
      warned = 1'b1;
    end
  endtask

  // Take the logic's pins
  task take_pins;
    bit active, known;
    int presets;

    // Icarus 13 reads $isunknown of a concatenation as unknown, so test the parity instead
    known   = (^{band, p, trim, pump_en, ring_en, bias_en, div_rst_n, vc_lo, vc_mid, vc_hi}) !== 1'bx;
    active  = known && ring_en && bias_en;
    presets = known ? int'(vc_lo) + int'(vc_mid) + int'(vc_hi) : 0;

    // Start the ring from phase 0 one wake time after its enable
    if (active && !ring_active) begin
      if (divider_on) begin
        next_fb = next_fb - 4 * (quarter / 4);
        fall_at = fall_at - 4 * (quarter / 4);
      end
      theta        = 0.0;
      quarter      = 0;
      running      = 1'b0;
      ring_start_s = last_s + wake_s;
    end else if (!active) begin
      running = 1'b0;
    end
    ring_active = active;
    if (known) begin
      if (band != ring_band) segment_high = -1e9;
      ring_band  = band;
      ring_ratio = 8 + p;
      pump_trim  = trim;
    end

    // Reset the divider, or release it to count to phase floor(theta) + 2 + N
    if (!known || !div_rst_n) begin
      if (divider_on) fb = 1'b0;
      divider_on = 1'b0;
      rise_s     = -1.0;
      landing_s  = -1.0;
      fall_s     = -1.0;
    end else if (!divider_on) begin
      divider_on     = 1'b1;
      released_phase = theta - $floor(theta);
      next_fb        = 4 * ((quarter / 4) + 2 + ring_ratio);
      fall_at        = -1;
    end

    // Set the pump, bias and preset
    pump_on      = known && pump_en;
    bias_on      = known && bias_en;
    presetting   = presets == 1;
    preset_level = vc_lo === 1'b1 ? vlo : (vc_hi === 1'b1 ? vhi : vref);
    pulse_end();
    latch_drive();
  endtask

  // Wait for internal events in the block pause, which an external event cuts short
  bit   interrupted;
  event never;

  initial begin
    ck0         = 1'b0;
    ck90        = 1'b0;
    ck180       = 1'b0;
    ck270       = 1'b0;
    fb          = 1'b0;
    load();
    setup_filter();
    last_s      = 0.0;
    v2          = vref;
    v1          = vref;
    theta       = 0.0;
    quarter     = 0;
    detector    = 0;
    pulse_sign  = 0;
    ring_band   = 0;
    segment_high = -1e9;
    take_pins();
    loaded = 1'b1;
    forever begin
      schedule();
      interrupted = 1'b0;
      begin : pause
        if (next_kind == EventNone) @(never);
        else #((next_s > last_s ? next_s - last_s : 0.0) * 1e12);
      end
      if (!interrupted) fire();
    end
  end

  always @(posedge clk_i) begin
    if (loaded) begin
      check_pins();
      advance();
      detector = (detector < 0) ? 0 : 1;
      pulse_end();
      latch_drive();
      interrupted = 1'b1;
      disable pause;
    end
  end

  always @(band or p or trim or pump_en or ring_en or bias_en or div_rst_n or vc_lo or vc_mid or vc_hi) begin
    if (loaded) begin
      advance();
      take_pins();
      interrupted = 1'b1;
      disable pause;
    end
  end

endmodule
