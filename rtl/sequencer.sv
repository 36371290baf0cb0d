`timescale 1ns/1ps

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mult,
  input  logic        relock,
  input  logic        band_override,
  input  logic [3:0]  forced_band,
  input  logic        restart,
  input  logic [11:0] count,
  input  logic        lock,
  input  logic        lost,
  output logic [2:0]  state,
  output logic        run,
  output logic        preset,
  output logic        acq_up,
  output logic        acq_dn,
  output logic        inject,
  output logic        inj_en,
  output logic        free_run,
  output logic        pfd_en,
  output logic        cal_fail,
  output logic [3:0]  band,
  output logic [3:0]  icp_trim
);

  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] PRESET   = 3'd1;
  localparam logic [2:0] SEARCH   = 3'd2;
  localparam logic [2:0] ACQUIRE  = 3'd3;
  localparam logic [2:0] HANDOVER = 3'd4;
  localparam logic [2:0] TRACK    = 3'd5;
  localparam logic [2:0] FAIL     = 3'd6;

  localparam logic [2:0] WAIT    = 3'd0;
  localparam logic [2:0] MEASURE = 3'd1;
  localparam logic [2:0] CALC    = 3'd2;
  localparam logic [2:0] TRIM    = 3'd3;
  localparam logic [2:0] DIVIDE  = 3'd4;

  localparam int PRESET_CYCLES = 48;
  localparam int WAIT_CYCLES   = 2;
  localparam int QUIET_CYCLES  = 16;
  localparam int TRACK_CYCLES  = 256;
  localparam int ATTEMPTS      = 3;
  localparam int LAST_WINDOW   = 6;
  localparam int MAX_TRIM      = 127;
  localparam int CAL_TRIM      = 64;
  localparam logic [3:0] ICP_TRIM_RESET = 4'd1;
  localparam int LEARN_FIRST   = 2;
  localparam int LEARN_TRIM    = 8;
  localparam int LEARN_CHANGE  = 6;
  localparam logic [11:0] GAIN_MIN = 12'd192;
  localparam logic [11:0] GAIN_MAX = 12'd2560;
  localparam logic signed [23:0] DRIFT_LIMIT = 24'sd7936;
  // 20 mV of vctrl, the span of the range rows, at the largest acquisition step (0.222 mV at ff, 125 C)
  localparam int SPAN_CYCLES   = 90;

  logic [2:0]  phase;
  logic [8:0]  timer;
  logic [1:0]  trial_bit;
  logic [2:0]  window;
  logic        edge_band;
  logic        leaving;
  logic [11:0] count_start;
  logic [11:0] window_count;
  logic [6:0]  remaining;
  logic [4:0]  quiet;
  logic [1:0]  failures;
  logic signed [23:0] drift;
  logic        drift_known;
  logic signed [12:0] previous_level;
  logic signed [8:0]  previous_trim;
  logic signed [8:0]  older_trim;
  logic signed [13:0] older_change;
  logic        older_valid;
  logic        solved;
  logic [11:0] gain;
  logic        divided;
  logic        retuned;
  logic [15:0] dividend;
  logic [11:0] divisor;
  logic [11:0] remainder;
  logic [15:0] quotient;
  logic [4:0]  divide_step;
  logic        have_fast, have_slow;
  logic [11:0] fast_count, slow_count;
  logic [3:0]  slow_band;
  logic        cal_done, cal_pending, cal_after, cal_older, cal_solved;
  logic [11:0] cal_gain;
  logic signed [9:0] reach;

  logic        long_window;
  logic [8:0]  window_cycles;
  logic [11:0] measured;
  logic signed [12:0] error;
  logic [8:0]  target;
  logic [11:0] prior_gain;
  logic signed [12:0] level;
  logic signed [23:0] steps;

  assign long_window = state == ACQUIRE && window >= 3'd2;
  assign window_cycles = long_window ? 9'd128 : 9'd32;
  assign measured = count - count_start;

  // the window's error and trim are registered, so CALC starts from flops: in one cycle the multiplies
  // and the drift sums behind them do not close at 250 MHz on the slow library. The registers are
  // loaded from the values that window_count and gain take at the same edge, the count as MEASURE
  // ends, the divided gain as DIVIDE ends and the doubled gain, the only way CALC follows CALC.
  logic [11:0] next_count;
  logic [11:0] next_gain, divided_gain;
  logic signed [12:0] error_q, level_q;
  logic signed [23:0] steps_q, previous_steps_q;

  assign next_count = phase == MEASURE ? measured : window_count;

  trim_calc calc (
    .long_window (long_window),
    .mult        (mult),
    .window_count(next_count),
    .gain        (next_gain),
    .error       (error),
    .target      (target),
    .prior_gain  (prior_gain),
    .level       (level),
    .steps       (steps)
  );

  // loop-gain trim from the gain that the calibration solved, taken as the acquisition ends
  logic [3:0] selected_icp_trim;

  gain_select select_gain (
    .mult(mult),
    .gain(cal_solved ? cal_gain : gain),
    .code(selected_icp_trim)
  );

  // gain in trim cycles per count of a final window, from the change that the last trim made once
  // the learnt drift is taken off
  logic signed [13:0] change;
  logic signed [23:0] effective;
  logic [23:0] effective_magnitude;
  logic        learn_gain, change_agrees, change_visible, large_change;
  logic [12:0] change_magnitude;
  logic [12:0] shifted;
  logic [11:0] learnt_gain, doubled_gain;

  assign change = 14'(previous_level) - 14'(level_q);
  assign effective = 24'(previous_trim) * 24'sd256 - drift;
  assign effective_magnitude = effective < 0 ? 24'(-effective) : 24'(effective);
  assign change_magnitude = change < 0 ? 13'(-change) : 13'(change);
  assign change_agrees = change != 0 && (change < 0) == (effective < 0);
  assign large_change = window >= 3'd3 && change_agrees && change_magnitude >= 13'(LEARN_CHANGE)
                     && effective_magnitude >= 24'd512;
  assign learn_gain = state == ACQUIRE && window >= 3'(LEARN_FIRST) && !divided
                   && cal_done && !cal_pending && (effective_magnitude >= 24'(LEARN_TRIM * 256) && change_visible || large_change);
  assign shifted = {remainder, dividend[15]};
  assign learnt_gain = quotient > 16'(GAIN_MAX) ? GAIN_MAX : quotient < 16'(GAIN_MIN) ? GAIN_MIN : quotient[11:0];
  assign doubled_gain = gain > GAIN_MAX >> 1 ? GAIN_MAX : gain << 1;

  // a single trim replaces the gain only outside 5/8 to 8/5 of it, because drift and the count
  // quantisation alone move an estimate that far. The window then teaches drift instead.
  logic        gain_off;

  assign gain_off = 15'(learnt_gain) * 15'd5 > 15'(gain) * 15'd8 || 15'(learnt_gain) * 15'd8 < 15'(gain) * 15'd5;
  assign divided_gain = solved || gain_off ? learnt_gain : gain;
  assign next_gain = phase == DIVIDE ? divided_gain : phase == CALC ? doubled_gain : gain;

  // two trims that differ by enough give the gain without the drift, which is then taken whole
  logic signed [9:0]  span_trim;
  logic signed [14:0] span_change;
  logic [9:0]  span_trim_magnitude;
  logic [14:0] span_change_magnitude;
  logic        solve_pair;

  assign span_trim = 10'(older_trim) - 10'(previous_trim);
  assign span_change = 15'(older_change) - 15'(change);
  assign span_trim_magnitude = span_trim < 0 ? 10'(-span_trim) : 10'(span_trim);
  assign span_change_magnitude = span_change < 0 ? 15'(-span_change) : 15'(span_change);
  assign solve_pair = state == ACQUIRE && window >= 3'd3 && older_valid && !divided && !cal_pending && !cal_older
                   && span_change != 0 && (span_change < 0) == (span_trim < 0)
                   && span_change_magnitude <= 15'd4095
                   && span_trim_magnitude >= 10'(LEARN_TRIM)
                   && (24'(span_trim_magnitude) << 8 >= (window == 3'd3 ? 24'(gain) << 3 : 24'(gain) * 24'd6)
                       || span_change_magnitude >= (window == 3'd3 ? 15'd8 : 15'd6));

  // a single trim teaches a gain when it should have moved the error by 8 counts after a short
  // window or 6 after a final one, or did move it by 6 between final windows, because the
  // quantisation and drift hide smaller changes
  assign change_visible = effective_magnitude >= (window == 3'd2 ? 24'(gain) << 3 : 24'(gain) * 24'd6);

  // last window at the gain in use
  logic [21:0] previous_product;
  logic [9:0]  previous_magnitude;
  logic signed [23:0] previous_steps;

  assign previous_magnitude = previous_level < 0 ? 10'(-previous_level) : 10'(previous_level);
  assign previous_product = previous_magnitude * next_gain;
  assign previous_steps = previous_level < 0 ? -$signed({2'd0, previous_product}) : $signed({2'd0, previous_product});

  // trim of one window
  logic [12:0] error_magnitude;
  logic        exit_window, capture_fail, budget_spent;
  logic signed [23:0] innovation, summed, learnt, adjust, trim_target;
  logic [23:0] trim_magnitude;
  logic [6:0]  trim_cycles;
  logic        trim_down;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_q          <= '0;
      level_q          <= '0;
      steps_q          <= '0;
      previous_steps_q <= '0;
    end else begin
      error_q          <= error;
      level_q          <= level;
      steps_q          <= steps;
      previous_steps_q <= previous_steps;
    end

  always_comb begin
    error_magnitude = error_q < 0 ? 13'(-error_q) : 13'(error_q);

    // exit only once a drift has been learnt, from the second final window on. A window inside one
    // count can still hand over a leaky ring outside the capture range.
    exit_window = window >= 3'd3 && error_magnitude <= 13'd1 && (drift_known || !retuned) && !cal_pending;
    // an edge band fails only when its error still points past the bank by more than 1 % (band 0
    // slow, band 15 fast) after the acquisition has moved vctrl across the span towards the target
    capture_fail = edge_band && 20'(error_magnitude) * 20'd100 > 20'(target)
                && (band == 4'd0 ? error_q < 0 && reach <= -10'(SPAN_CYCLES) : error_q > 0 && reach >= 10'(SPAN_CYCLES));
    budget_spent = window == 3'(LAST_WINDOW) && !exit_window;

    // drift of the idle ring, learnt between final windows whose trim taught no gain. Later
    // differences take half weight because they also carry the error of the learnt gain.
    innovation = steps_q - (previous_steps_q + drift - 24'(previous_trim) * 24'sd256);
    summed = drift_known && !solved ? drift + (innovation >>> 1) : drift + innovation;
    // the windows of the calibration teach no drift: their counts carry the ramp's split between them
    if (window < 3'd3 || retuned || cal_pending || cal_after)
      learnt = drift;
    else if (summed > DRIFT_LIMIT)
      learnt = DRIFT_LIMIT;
    else if (summed < -DRIFT_LIMIT)
      learnt = -DRIFT_LIMIT;
    else
      learnt = summed;

    // the exit trim carries the drift on to the hand-over
    adjust = exit_window ? (learnt >>> 1) + (learnt >>> 3) : learnt;
    trim_target = steps_q + adjust;
    trim_down = trim_target > 0;
    trim_magnitude = (trim_target < 0 ? 24'(-trim_target) : 24'(trim_target)) + 24'd128;
  end

  assign trim_cycles = trim_magnitude[23:8] > 16'(MAX_TRIM) ? 7'(MAX_TRIM) : trim_magnitude[14:8];

  // gain calibration, centred on the lock point because the delay line's gain falls with vctrl.
  // The trim before the first final window carries CAL_HALF cycles more of acq_dn, the second
  // final window opens with CAL_TRIM cycles of acq_up, of which it sees 1 - CAL_TRIM/256 and the next
  // window the rest, and CAL_HALF cycles of acq_dn follow it. The first final window gets no trim
  // of its own, so the ramp stays centred. The two trims around the second window then give the
  // gain without the drift, and that gain sets the pump code. No pair that holds the restoring trim
  // as its older one solves again, because its split between windows is only approximate.
  localparam int CAL_HALF   = CAL_TRIM / 2;
  localparam int CAL_SEEN   = CAL_TRIM - CAL_TRIM * CAL_TRIM / 256;
  localparam int CAL_UNSEEN = CAL_TRIM * CAL_TRIM / 256;

  logic signed [8:0] normal_trim, applied_trim, booked_trim;
  logic [6:0]        applied_cycles;
  logic              applying_cal, shifting_cal;

  assign normal_trim = trim_down ? 9'(trim_cycles) : -9'(trim_cycles);
  assign shifting_cal = state == ACQUIRE && window == 3'd1 && !cal_done;
  assign applying_cal = state == ACQUIRE && window == 3'd2 && !cal_done;
  always_comb begin
    applied_trim = normal_trim;
    booked_trim = normal_trim;
    if (shifting_cal) begin
      applied_trim = normal_trim > 9'(MAX_TRIM - CAL_HALF) ? 9'(MAX_TRIM) : normal_trim + 9'(CAL_HALF);
      booked_trim = applied_trim;
    end else if (applying_cal) begin
      applied_trim = '0;
      booked_trim = -9'(CAL_SEEN);
    end else if (cal_pending) begin
      applied_trim = 9'(CAL_HALF);
      booked_trim = 9'(CAL_HALF - CAL_UNSEEN);
    end
  end
  assign applied_cycles = applied_trim < 0 ? 7'(-applied_trim) : 7'(applied_trim);

  // restarts at the preset
  logic timeout, to_preset;
  logic [3:0] decided_band;
  logic       fast_trial, nearer_slow;
  logic [11:0] fast_value, slow_value;

  assign timeout = state == TRACK && !lock && !lost && pfd_en && timer == 9'(TRACK_CYCLES - 1);
  assign to_preset = restart || state == RESET
                  || (state == TRACK && relock && lost)
                  || (timeout && relock && failures < 2'(ATTEMPTS - 1));
  assign run = state == TRACK && !restart;

  always_comb begin
    decided_band = band;
    if (measured <= 12'(target))
      decided_band[trial_bit] = 1'b0;
    if (trial_bit != 2'd0)
      decided_band[trial_bit - 2'd1] = 1'b1;
  end

  // the search ends on the last fast band, and the slow band above it was the last slow trial.
  // the slow one is taken when its count lies nearer the target, so vctrl stays near vpre
  assign fast_trial = measured > 12'(target);
  assign fast_value = fast_trial ? measured : fast_count;
  assign slow_value = fast_trial ? slow_count : measured;
  assign nearer_slow = (have_fast || fast_trial) && (have_slow || !fast_trial)
                    && 12'(target) - slow_value < fast_value - 12'(target);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      phase          <= WAIT;
      timer          <= '0;
      trial_bit      <= 2'd3;
      window         <= '0;
      edge_band      <= 1'b0;
      leaving        <= 1'b0;
      count_start    <= '0;
      window_count   <= '0;
      remaining      <= '0;
      failures       <= '0;
      drift          <= '0;
      drift_known    <= 1'b0;
      previous_level <= '0;
      previous_trim  <= '0;
      older_trim     <= '0;
      older_change   <= '0;
      older_valid    <= 1'b0;
      solved         <= 1'b0;
      gain           <= '0;
      divided        <= 1'b0;
      retuned        <= 1'b0;
      dividend       <= '0;
      divisor        <= '0;
      remainder      <= '0;
      quotient       <= '0;
      divide_step    <= '0;
      have_fast      <= 1'b0;
      have_slow      <= 1'b0;
      fast_count     <= '0;
      slow_count     <= '0;
      slow_band      <= '0;
      cal_done       <= 1'b0;
      cal_pending    <= 1'b0;
      cal_after      <= 1'b0;
      cal_older      <= 1'b0;
      cal_solved     <= 1'b0;
      cal_gain       <= '0;
      preset         <= 1'b1;
      acq_up         <= 1'b0;
      acq_dn         <= 1'b0;
      inject         <= 1'b0;
      cal_fail       <= 1'b0;
      band           <= 4'd8;
      icp_trim       <= ICP_TRIM_RESET;
    end else if (to_preset) begin
      state    <= PRESET;
      timer    <= '0;
      preset   <= 1'b1;
      acq_up   <= 1'b0;
      acq_dn   <= 1'b0;
      inject   <= 1'b0;
      cal_fail <= 1'b0;
      band     <= band_override ? forced_band : 4'd8;
      failures <= timeout ? failures + 2'd1 : 2'd0;
    end else begin
      case (state)
        PRESET:
          if (timer == 9'(PRESET_CYCLES - 1)) begin
            timer   <= '0;
            phase   <= WAIT;
            window      <= '0;
            drift       <= '0;
            drift_known <= 1'b0;
            leaving     <= 1'b0;
            gain        <= prior_gain;
            previous_trim  <= '0;
            previous_level <= '0;
            older_valid    <= 1'b0;
            edge_band   <= 1'b0;
            cal_done    <= 1'b0;
            cal_pending <= 1'b0;
            cal_after   <= 1'b0;
            cal_older   <= 1'b0;
            cal_solved  <= 1'b0;
            have_fast   <= 1'b0;
            have_slow   <= 1'b0;
            if (band_override) begin
              state    <= ACQUIRE;
              preset   <= 1'b0;
              band     <= forced_band;
            end else begin
              state     <= SEARCH;
              band      <= 4'b1000;
              trial_bit <= 2'd3;
            end
          end else begin
            timer <= timer + 9'd1;
          end

        SEARCH, ACQUIRE:
          case (phase)
            WAIT:
              if (timer == 9'(WAIT_CYCLES - 1)) begin
                count_start <= count;
                timer       <= '0;
                phase       <= MEASURE;
                acq_up      <= cal_pending;
              end else begin
                timer <= timer + 9'd1;
              end

            MEASURE:
              if (timer != window_cycles - 9'd1) begin
                timer <= timer + 9'd1;
                if (timer == 9'(CAL_TRIM - 1))
                  acq_up <= 1'b0;
              end else if (state == SEARCH) begin
                // count above target: ring too fast, keep the slower half
                timer <= '0;
                phase <= WAIT;
                band  <= decided_band;
                if (fast_trial) begin
                  have_fast  <= 1'b1;
                  fast_count <= measured;
                end else begin
                  have_slow  <= 1'b1;
                  slow_count <= measured;
                  slow_band  <= band;
                end
                if (trial_bit == 2'd0) begin
                  state     <= ACQUIRE;
                  preset    <= 1'b0;
                  edge_band <= !nearer_slow && (decided_band == 4'd0 || decided_band == 4'd15);
                  if (nearer_slow)
                    band <= fast_trial ? slow_band : band;
                end else begin
                  trial_bit <= trial_bit - 2'd1;
                end
              end else begin
                window_count <= measured;
                divided      <= 1'b0;
                retuned      <= 1'b0;
                solved       <= 1'b0;
                timer        <= '0;
                phase        <= CALC;
              end

            CALC:
              if (capture_fail || budget_spent) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
                preset   <= 1'b1;
              end else if (solve_pair) begin
                divided     <= 1'b1;
                solved      <= 1'b1;
                phase       <= DIVIDE;
                dividend    <= {span_trim_magnitude[7:0], 8'd0};
                divisor     <= span_change_magnitude[11:0];
                remainder   <= '0;
                quotient    <= '0;
                divide_step <= '0;
              end else if (learn_gain) begin
                // a large trim that left no change in its direction means a low gain, which is doubled
                divided <= 1'b1;
                if (change_agrees) begin
                  phase       <= DIVIDE;
                  dividend    <= effective_magnitude[15:0];
                  divisor     <= change_magnitude[11:0];
                  remainder   <= '0;
                  quotient    <= '0;
                  divide_step <= '0;
                end else begin
                  gain    <= doubled_gain;
                  retuned <= 1'b1;
                end
              end else begin
                drift          <= learnt;
                drift_known    <= drift_known || (window >= 3'd3 && !retuned && !cal_pending && !cal_after);
                previous_level <= level_q;
                older_trim     <= previous_trim;
                older_change   <= change;
                older_valid    <= window != 3'd0;
                previous_trim  <= booked_trim;
                cal_done       <= cal_done || applying_cal;
                cal_pending    <= applying_cal;
                cal_after      <= cal_pending;
                cal_older      <= cal_after;
                leaving        <= exit_window;
                timer          <= '0;
                if (!exit_window)
                  window <= window + 3'd1;
                if (applied_cycles != 7'd0) begin
                  phase     <= TRIM;
                  remaining <= applied_cycles;
                  acq_dn    <= applied_trim > 0;
                  acq_up    <= applied_trim < 0;
                end else if (exit_window) begin
                  state <= HANDOVER;
                  icp_trim <= selected_icp_trim;
                end else begin
                  phase <= WAIT;
                end
              end

            DIVIDE:
              if (divide_step == 5'd16) begin
                gain <= divided_gain;
                if (!solved && gain_off)
                  retuned <= 1'b1;
                if (solved && cal_done && !cal_solved) begin
                  cal_gain   <= learnt_gain;
                  cal_solved <= 1'b1;
                end
                phase <= CALC;
              end else begin
                dividend    <= dividend << 1;
                divide_step <= divide_step + 5'd1;
                if (shifted >= {1'b0, divisor}) begin
                  remainder <= 12'(shifted - {1'b0, divisor});
                  quotient  <= {quotient[14:0], 1'b1};
                end else begin
                  remainder <= shifted[11:0];
                  quotient  <= {quotient[14:0], 1'b0};
                end
              end

            TRIM:
              if (remaining == 7'd1) begin
                acq_up <= 1'b0;
                acq_dn <= 1'b0;
                timer  <= '0;
                if (leaving) begin
                  state <= HANDOVER;
                  icp_trim <= selected_icp_trim;
                end else
                  phase <= WAIT;
              end else begin
                remaining <= remaining - 7'd1;
              end
          endcase

        HANDOVER:
          if (quiet >= 5'(QUIET_CYCLES)) begin
            inject <= 1'b1;
            state  <= TRACK;
            timer  <= '0;
          end

        TRACK:
          if (lock) begin
            failures <= '0;
            timer    <= '0;
          end else if (lost) begin
            timer <= '0;
          end else if (timeout) begin
            state    <= FAIL;
            cal_fail <= 1'b1;
            preset   <= 1'b1;
            inject   <= 1'b0;
          end else if (pfd_en) begin
            timer <= timer + 9'd1;
          end

        default: ;
      endcase
    end

  // net acquisition cycles since the preset released vctrl from vpre, acq_dn counting up
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reach <= '0;
    else if (preset)
      reach <= '0;
    else if (acq_dn && reach != 10'sd511)
      reach <= reach + 10'sd1;
    else if (acq_up && reach != -10'sd512)
      reach <= reach - 10'sd1;

  // cycles since the last preset or acquisition pulse, for the pump's replica
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      quiet <= '0;
    else if (preset || acq_up || acq_dn)
      quiet <= '0;
    else if (quiet != 5'd31)
      quiet <= quiet + 5'd1;

  // the hand-over launches from falling edges, and pfd_en follows inj_en by one of them. The search and
  // the acquisition keep inj_en high with free_run, so the counter loads the ring's taps as it does in
  // lock while sel stays low. Both fall as the hand-over wait starts, so the counter is held and no ring
  // edge of its own is in flight when inj_en rises again
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      inj_en   <= 1'b0;
      free_run <= 1'b0;
      pfd_en   <= 1'b0;
    end else begin
      inj_en   <= inject || state == SEARCH || state == ACQUIRE;
      free_run <= state == SEARCH || state == ACQUIRE;
      pfd_en <= inject && inj_en;
    end

endmodule
