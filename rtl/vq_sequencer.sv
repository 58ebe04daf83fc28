// Start-up sequencer and lock detector

module vq_sequencer
  import vq_reg_pkg::*;
#(
  parameter int unsigned BiasCycles   = 250,
  parameter int unsigned SettleCycles = 8,
  parameter int unsigned PresetCycles = 250,
  parameter int unsigned WakeCycles   = 16,
  parameter int unsigned CountWidth   = 10
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

  // Register controls
  input  logic                  en_i,
  input  logic                  stby_i,
  input  logic [3:0]            div_i,
  input  logic [1:0]            window_i,
  input  logic [3:0]            limit_i,

  // fb edges counted in the ref domain
  input  logic [CountWidth-1:0] fb_count_i,

  // Reference watchdog
  input  logic                  ref_stopped_i,
  output logic                  watch_o,

  // Status
  output state_e                state_o,
  output logic                  lol_o,
  output logic [7:0]            fcount_o,

  // Pins of vq_pll
  output logic [4:0]            band_o,
  output logic [2:0]            p_o,
  output logic [2:0]            trim_o,
  output logic                  pump_en_o,
  output logic                  ring_en_o,
  output logic                  bias_en_o,
  output logic                  div_rst_no,
  output logic                  vc_lo_o,
  output logic                  vc_mid_o,
  output logic                  vc_hi_o
);

  // A search window of 64 ref cycles counts 64 when the ring runs at N times ref
  localparam int unsigned SearchCycles = 64;
  localparam int unsigned SlopeCycles  = 256;

  // Slope count S_T expected over SlopeCycles between vc_lo and vc_hi
  localparam int unsigned SlopeTarget  = 62;

  // Size the wait timer for the longest wait
  localparam int unsigned LongestWait  = (BiasCycles > PresetCycles ? BiasCycles : PresetCycles) >
                                         (SettleCycles > WakeCycles ? SettleCycles : WakeCycles) ?
                                         (BiasCycles > PresetCycles ? BiasCycles : PresetCycles) :
                                         (SettleCycles > WakeCycles ? SettleCycles : WakeCycles);
  localparam int unsigned TimerWidth   = $clog2(LongestWait + 1);

  typedef enum logic [1:0] {
    PhaseTrial,
    PhaseLow,
    PhaseHigh
  } phase_e;

  typedef logic [CountWidth-1:0] count_t;

  localparam count_t Target = count_t'(SearchCycles);
  localparam count_t Reach  = count_t'(SlopeCycles);

  state_e                state_q, state_d;
  phase_e                phase_q, phase_d;
  logic [4:0]            band_q, band_d;
  logic [4:0]            bit_q, bit_d;
  count_t                below_q, below_d;
  count_t                above_q, above_d;
  count_t                low_count_q, low_count_d;
  logic [2:0]            trim_q, trim_d;
  logic [3:0]            ratio_q, ratio_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  measuring_q, measuring_d;
  logic                  good_q, good_d;
  logic                  pumping_q, pumping_d;
  logic                  watch_q, watch_d;
  logic                  taken_q, taken_d;
  logic [3:0]            windows_q, windows_d;
  logic [8:0]            window_q, window_d;
  logic [7:0]            fcount_q, fcount_d;
  logic                  lol_q, lol_d;

  // Count windows
  logic   start;
  logic   done;
  logic   moved;
  count_t count;

  vq_meter #(
    .Width (CountWidth)
  ) u_meter (
    .clk_i,
    .rst_ni,
    .fb_count_i,
    .start_i  (start),
    .length_i (window_d),
    .done_o   (done),
    .moved_o  (moved),
    .count_o  (count)
  );

  // Trim code k in 0..7 that brings (5 + k) * S nearest 8 * S_T, ties to the smaller k.
  // The error is convex in k, so k counts the steps j = 0..6 where k = j + 1 is
  // strictly nearer than j, which holds when (11 + 2j) * S < 16 * S_T.
  function automatic logic [2:0] trim_code(count_t slope);
    trim_code = 3'd0;
    for (int unsigned j = 0; j < 7; j++) begin
      if (slope <= count_t'((16 * SlopeTarget - 1) / (11 + 2 * j))) begin
        trim_code = trim_code + 3'd1;
      end
    end
  endfunction

  // Choose the next state
  logic                restart;
  logic [4:0]          kept;
  count_t              slope;
  logic [CountWidth:0] wide_count, wide_window;
  logic                within_one;
  logic                ref_lost;

  assign wide_count  = {1'b0, count};
  assign wide_window = (CountWidth + 1)'(window_q);

  // A lock window reads one high or low at lock, since fb edges sit on the ref edges
  // and the synchroniser can take either count at each end of the window
  assign within_one  = wide_count <= wide_window + 1'b1 && wide_count + 1'b1 >= wide_window;

  // Take a stopped reference once, when ref runs again
  assign ref_lost    = ref_stopped_i && watch_q && !taken_q;

  always_comb begin
    state_d     = state_q;
    phase_d     = phase_q;
    band_d      = band_q;
    bit_d       = bit_q;
    below_d     = below_q;
    above_d     = above_q;
    low_count_d = low_count_q;
    trim_d      = trim_q;
    ratio_d     = ratio_q;
    measuring_d = measuring_q;
    good_d      = good_q;
    pumping_d   = pumping_q;
    windows_d   = windows_q;
    window_d    = window_q;
    fcount_d    = fcount_q;
    lol_d       = 1'b0;
    timer_d     = (timer_q == '0) ? '0 : timer_q - 1'b1;
    start       = 1'b0;
    restart     = 1'b0;
    kept        = band_q;
    slope       = count - low_count_q;

    // Show every 64-cycle window on FCOUNT
    if (measuring_q && done && window_q == 9'(SearchCycles)) begin
      fcount_d = (count > count_t'(255)) ? 8'd255 : 8'(count);
    end

    unique case (state_q)
      StateReset: begin
        ratio_d = div_i;
        if (en_i) begin
          state_d = StateBiasWait;
          timer_d = TimerWidth'(BiasCycles);
        end
      end

      StateBiasWait: begin
        ratio_d = div_i;
        if (timer_q == '0) begin
          restart = 1'b1;
        end
      end

      StateSearch: begin
        if (div_i != ratio_q) begin
          restart = 1'b1;
        end else if (!measuring_q) begin
          if (timer_q == '0) begin
            start       = 1'b1;
            measuring_d = 1'b1;
            window_d    = (phase_q == PhaseLow || phase_q == PhaseHigh) ?
                          9'(SlopeCycles) : 9'(SearchCycles);
          end
        end else if (done) begin
          measuring_d = 1'b0;
          unique case (phase_q)
            // Binary search: drop the trial bit when the band runs fast
            PhaseTrial: begin
              if (count > Target) begin
                above_d = count;
                kept    = band_q & ~bit_q;
              end else begin
                below_d = count;
              end
              if (bit_q != 5'b00001) begin
                bit_d   = bit_q >> 1;
                band_d  = kept | (bit_q >> 1);
                timer_d = TimerWidth'(SettleCycles);
              end else begin
                // Band 0 does not run, so the bottom end is band 1; band 31 has no upper neighbour
                if (kept == 5'd31 || kept == 5'd0) begin
                  band_d = (kept == 5'd0) ? 5'd1 : 5'd31;
                end else begin
                  band_d = (Target - below_d <= above_d - Target) ? kept : kept + 5'd1;
                end
                phase_d = PhaseLow;
                timer_d = TimerWidth'(PresetCycles);
              end
            end

            PhaseLow: begin
              low_count_d = count;
              phase_d     = PhaseHigh;
              timer_d     = TimerWidth'(PresetCycles);
            end

            // Keep the band only when the target lies between its counts at vlo and vhi, as
            // model/search.py's pick() does. This is what holds an end band to its reach,
            // judged at the window end that faces the target, and with overlapping bands it
            // never turns away the nearest band at vref.
            PhaseHigh: begin
              if (count < low_count_q || {slope, 2'b00} < (CountWidth + 2)'(SlopeTarget) ||
                  low_count_q > Reach || count < Reach) begin
                state_d = StateCalFail;
              end else begin
                trim_d  = trim_code(slope);
                state_d = StateClose;
                timer_d = TimerWidth'(PresetCycles);
              end
            end

            default: state_d = StateCalFail;
          endcase
        end
      end

      StateClose: begin
        if (div_i != ratio_q) begin
          restart = 1'b1;
        end else if (timer_q == '0) begin
          state_d = StateAcquire;
        end
      end

      StateAcquire: begin
        if (div_i != ratio_q) begin
          restart = 1'b1;
        end else if (stby_i) begin
          state_d = StateStandby;
        end else if (!pumping_q) begin
          // Enable the pump, and open the first lock window, once the first divided edge
          // has passed the synchroniser; a window with no edge starts a new search
          if (moved) begin
            pumping_d = 1'b1;
            start     = 1'b1;
            window_d  = 9'(32) << window_i;
          end else if (done) begin
            restart = 1'b1;
          end
        end else if (measuring_q && done) begin
          start     = 1'b1;
          window_d  = 9'(32) << window_i;
          windows_d = windows_q + 1'b1;
          good_d    = within_one;
          if (good_q && good_d) begin
            state_d = StateLocked;
          end else if (windows_d >= limit_i) begin
            restart = 1'b1;
          end
        end
      end

      StateLocked: begin
        if (div_i != ratio_q) begin
          restart = 1'b1;
        end else if (stby_i) begin
          state_d = StateStandby;
        end else if (measuring_q && done) begin
          start    = 1'b1;
          window_d = 9'(32) << window_i;
          if (!within_one) begin
            lol_d   = 1'b1;
            restart = 1'b1;
          end
        end
      end

      StateStandby: begin
        if (!stby_i) begin
          state_d = StateWake;
          timer_d = TimerWidth'(WakeCycles);
        end
      end

      StateWake: begin
        if (stby_i) begin
          state_d = StateStandby;
        end else if (timer_q == '0) begin
          if (div_i != ratio_q) begin
            restart = 1'b1;
          end else begin
            state_d = StateAcquire;
          end
        end
      end

      StateCalFail: begin
        if (div_i != ratio_q) begin
          restart = 1'b1;
        end
      end

      default: state_d = StateReset;
    endcase

    // Release the divider on entering ACQUIRE and watch its count from there
    if (state_d == StateAcquire && state_q != StateAcquire) begin
      start     = 1'b1;
      window_d  = 9'(32) << window_i;
      windows_d = '0;
      good_d    = 1'b0;
      pumping_d = 1'b0;
    end

    // Search again after the reference stopped, with the pump already dropped by the watchdog
    if (ref_lost) begin
      lol_d   = 1'b1;
      restart = 1'b1;
    end

    // Start a new search at the new ratio, from the middle band
    if (restart) begin
      state_d = StateSearch;
      phase_d = PhaseTrial;
      ratio_d = div_i;
      band_d  = 5'b10000;
      bit_d   = 5'b10000;
      timer_d = TimerWidth'(PresetCycles);
      start   = 1'b0;
    end

    if (!en_i) begin
      state_d = StateReset;
      start   = 1'b0;
    end

    // Read a window only in the state and search step that opened it
    if (restart || !en_i || state_d != state_q) begin
      measuring_d = start;
    end else if (start) begin
      measuring_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StateReset;
      phase_q     <= PhaseTrial;
      band_q      <= BAND_BAND_RESVAL;
      bit_q       <= 5'b10000;
      below_q     <= '0;
      above_q     <= '0;
      low_count_q <= '0;
      trim_q      <= BAND_TRIM_RESVAL;
      ratio_q     <= DIV_N_RESVAL;
      timer_q     <= '0;
      measuring_q <= 1'b0;
      good_q      <= 1'b0;
      pumping_q   <= 1'b0;
      windows_q   <= '0;
      window_q    <= 9'(SearchCycles);
      fcount_q    <= FCOUNT_COUNT_RESVAL;
      lol_q       <= 1'b0;
    end else begin
      state_q     <= state_d;
      phase_q     <= phase_d;
      band_q      <= band_d;
      bit_q       <= bit_d;
      below_q     <= below_d;
      above_q     <= above_d;
      low_count_q <= low_count_d;
      trim_q      <= trim_d;
      ratio_q     <= ratio_d;
      timer_q     <= timer_d;
      measuring_q <= measuring_d;
      good_q      <= good_d;
      pumping_q   <= pumping_d;
      windows_q   <= windows_d;
      window_q    <= window_d;
      fcount_q    <= fcount_d;
      lol_q       <= lol_d;
    end
  end

  // Drive the pins from flops that follow the next state, so none glitches
  logic ring_en_d, pump_en_d, div_rst_n_d, vc_lo_d, vc_mid_d, vc_hi_d;
  logic ring_en_q, pump_en_q, div_rst_n_q, vc_lo_q, vc_mid_q, vc_hi_q;

  always_comb begin
    ring_en_d   = 1'b0;
    pump_en_d   = 1'b0;
    div_rst_n_d = 1'b0;
    vc_lo_d     = 1'b0;
    vc_mid_d    = 1'b0;
    vc_hi_d     = 1'b0;
    unique case (state_d)
      StateSearch: begin
        ring_en_d   = 1'b1;
        div_rst_n_d = 1'b1;
        unique case (phase_d)
          PhaseTrial: vc_mid_d = 1'b1;
          PhaseLow:   vc_lo_d = 1'b1;
          PhaseHigh:  vc_hi_d = 1'b1;
          default:    vc_mid_d = 1'b1;
        endcase
      end
      StateClose: begin
        ring_en_d = 1'b1;
        vc_mid_d  = 1'b1;
      end
      StateAcquire: begin
        ring_en_d   = 1'b1;
        pump_en_d   = pumping_d;
        div_rst_n_d = 1'b1;
      end
      StateLocked: begin
        ring_en_d   = 1'b1;
        pump_en_d   = 1'b1;
        div_rst_n_d = 1'b1;
      end
      StateWake: ring_en_d = 1'b1;
      StateStandby: ;
      default: vc_mid_d = 1'b1;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ring_en_q   <= 1'b0;
      pump_en_q   <= 1'b0;
      div_rst_n_q <= 1'b0;
      vc_lo_q     <= 1'b0;
      vc_mid_q    <= 1'b1;
      vc_hi_q     <= 1'b0;
    end else begin
      ring_en_q   <= ring_en_d;
      pump_en_q   <= pump_en_d;
      div_rst_n_q <= div_rst_n_d;
      vc_lo_q     <= vc_lo_d;
      vc_mid_q    <= vc_mid_d;
      vc_hi_q     <= vc_hi_d;
    end
  end

  // Arm the watchdog while the divider runs. It is disarmed only one edge after pump_en
  // has fallen, so the watchdog's flag never clears under a high pump_en and the gate at
  // the pin cannot pass a pulse, and after a loss it is armed again once the flag has
  // left the synchroniser.
  assign taken_d = ref_stopped_i && watch_q;
  assign watch_d = (div_rst_n_d || pump_en_q) && !taken_q && !(ref_stopped_i && !watch_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      watch_q <= 1'b0;
      taken_q <= 1'b0;
    end else begin
      watch_q <= watch_d;
      taken_q <= taken_d;
    end
  end

  assign state_o    = state_q;
  assign lol_o      = lol_q;
  assign fcount_o   = fcount_q;
  assign band_o     = band_q;
  assign p_o        = 3'(ratio_q - 4'd8);
  assign trim_o     = trim_q;
  assign pump_en_o  = pump_en_q;
  assign watch_o    = watch_q;
  assign ring_en_o  = ring_en_q;
  assign bias_en_o  = 1'b1;
  assign div_rst_no = div_rst_n_q;
  assign vc_lo_o    = vc_lo_q;
  assign vc_mid_o   = vc_mid_q;
  assign vc_hi_o    = vc_hi_q;

endmodule
