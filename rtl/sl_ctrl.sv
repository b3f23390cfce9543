// sealock loop controller

module sl_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic        early,
  input  logic        div,
  output logic        bias_en,
  output logic        ring_rst,
  output logic        pause,
  output logic        retain,
  output logic        inj_en,
  output logic        div_sync,
  output logic        filt,
  output logic [14:0] band_therm,
  output logic [7:0]  trim,
  output logic [4:0]  nsel,
  output logic        locked,
  output logic        lol,
  output logic        fail
);

  localparam logic [3:0] ADDR_CTRL    = 4'd0;
  localparam logic [3:0] ADDR_NSEL    = 4'd1;
  localparam logic [3:0] ADDR_BAND    = 4'd2;
  localparam logic [3:0] ADDR_TRIM    = 4'd3;
  localparam logic [3:0] ADDR_STATUS  = 4'd4;
  localparam logic [3:0] ADDR_LOCKCFG = 4'd5;

  localparam int CTRL_START        = 0;
  localparam int CTRL_PAUSE        = 1;
  localparam int CTRL_RETAIN       = 2;
  localparam int CTRL_RETAIN_TRACK = 3;
  localparam int CTRL_TRACK        = 4;
  localparam int CTRL_RESUME       = 5;
  localparam int CTRL_RELOCK       = 6;

  typedef enum logic [3:0] {
    S_IDLE        = 4'd0,
    S_BIAS_WAIT   = 4'd1,
    S_RING_RST    = 4'd2,
    S_BAND_SEARCH = 4'd3,
    S_INJ_SETTLE  = 4'd4,
    S_SYNC        = 4'd5,
    S_SYNC_WAIT   = 4'd6,
    S_TRACK       = 4'd7,
    S_PAUSE_INJ   = 4'd8,
    S_PAUSED      = 4'd9,
    S_RESTART     = 4'd10,
    S_TRIM_SEARCH = 4'd11,
    S_FAIL        = 4'd12
  } state_t;

  // Where the ring reset leads
  typedef enum logic [1:0] {
    RUN_FULL = 2'd0,
    RUN_TRIM = 2'd1,
    RUN_HELD = 2'd2
  } run_t;

  localparam int BIAS_CYCLES    = 64;
  localparam int RING_CYCLES    = 8;
  localparam int SETTLE_CYCLES  = 8;
  localparam int SHORT_WINDOW   = 64;
  localparam int LONG_WINDOW    = 256;
  localparam int INJ_CYCLES     = 4;
  localparam int SYNC_CYCLES    = 2;
  localparam int RESTART_CYCLES = 2;
  localparam int HOLD_CYCLES    = 8;
  localparam int LOCK_TIMEOUT   = 511;
  localparam int RELOCK_TRIES   = 2;

  // While acquiring, every 16 equal decisions pulse SYNC again: a pull-in from 10 to 20 codes off
  // can slip the ring by whole periods before injection holds it, and a divider left a period
  // off would keep the decisions one-sided.
  localparam int RESYNC_EVERY = 16;

  // A 64-cycle count resolves 1.6% and a trim LSB is about 0.04%, so trim steps below 64 codes are
  // decided on 256-cycle counts.
  localparam logic [7:0] LONG_BELOW = 8'd64;

  // The last band decision also keeps 16 trim codes (0.6%, 1.6 counts of 256) clear of the low rail
  localparam int BAND_MARGIN = 2;

  // A band refused by that margin alone (its 256-cycle count at trim 0 is 254 or 255) holds the target 0 to 31
  // codes above its trim 0 (0.0375% a code, a count 0.39%). Where the band below then ends its trim search in the
  // top 16 codes, the target sits in an overlap too narrow for 16 codes on both sides: the band steps up and the
  // trim starts at 16 without a second search, which pull-in covers (up to about 28 codes).
  localparam logic [7:0] UPPER_CLOSE_TRIM = 8'd16;

  // Pull-in steps no faster than the sampled phase answers a trim step (about two cycles at
  // beta 0.4), and once settled a code step needs four net decisions of one sign.
  localparam int PULL_IN_CYCLES = 2;
  localparam int ACC_LIMIT      = 3;

  // With the starve-line filter in (tau 160 ns, 40 cycles), a step's ramp is left to settle for
  // BLANK_CYCLES, then WINDOW_CYCLES of decisions step the trim only when STEP_MARGIN more of them
  // fall on one side than the other: at most one code in 192 cycles, 4.8 time constants. On the
  // model a quiet loop keeps to two adjacent codes for a filter of up to 240 ns.
  localparam int BLANK_CYCLES  = 128;
  localparam int WINDOW_CYCLES = 64;
  localparam int STEP_MARGIN   = 40;

  // After two steps the same way the ring is drifting: the next steps come as fast as two time
  // constants allow (80 cycles), with the same share of one-sided decisions (39 of 48).
  localparam int FAST_BLANK_CYCLES  = 32;
  localparam int FAST_WINDOW_CYCLES = 48;
  localparam int FAST_STEP_MARGIN   = 30;

  // Phase window: a fourth step asked the same way as the three steps before it. Each code moves the
  // settled phase by about LSB x T / beta (2.2 ps), so the phase stayed on one side across three codes.
  localparam int PHASE_STEPS = 3;

  // After a pause RETAIN and the filter wait for the first reversal, which shows that injection has
  // pulled in the ring's restart phase, or at most this many cycles of tracking. The filter stays out
  // until then, so that the settling accumulator's dither brings the reversal: with the filter in, a
  // loop one code from balance need not reverse for a whole window.
  localparam int RESUME_CYCLES = 63;

  // The watchdog counts DIV edges with no REF activity; DIV runs at 0.3 to 2.5 times REF's rate.
  localparam int WATCHDOG_EDGES = 8;

  // A loss of lock or of REF while tracking relocks from the held codes: injection settles for 8 cycles, as the
  // watchdog's flag takes up to 4 of them to clear through the DIV domain and the ring then needs its 4
  localparam int RELOCK_SETTLE_CYCLES = 8;

  // Slip ahead: REF's rising edge, sampled at each DIV rise, lies between DIV's place in lock (the insertion
  // delay after REF: 93 to 117 ps on transistors, 29.6 ps in the tt fit, within +-10 ps in lock) and a ring
  // period earlier (222 to 400 ps before it). A DIV ahead of REF's rise for 4 edges in a row has slipped at
  // least a ring period early; a REF step of 60 ps puts it ahead for one edge at most in the tt fit.
  localparam int AHEAD_EDGES = 4;

  // Registers

  logic [6:0] ctrl_q;
  logic [4:0] nsel_q;
  logic [3:0] band_q;
  logic [7:0] trim_q;
  logic [7:0] lockcfg_q;
  logic       bad_n_q;
  logic       ref_lost_q;

  // Sequencer

  state_t     state_q;
  run_t       run_q;
  logic [8:0] timer_q;
  logic       counting_q, long_q;
  logic [9:0] div_mark_q;
  logic [3:0] band_lo_q, band_step_q;
  logic       marginal_q;
  logic       recount_q;  // the band search's 256-cycle count of a band whose 64-cycle count met the target
  logic       upper_close_q;  // the band above the chosen one was refused by the rail margin alone
  logic [7:0] trim_result_q, trim_bit_q;
  logic       researched_q, verify_q;
  logic [1:0] tries_q;
  logic       trusted_q, acquiring_q;
  logic [3:0] hold_q;
  logic [1:0] resync_q;
  logic       from_pause_q, resume_hold_q;
  logic [5:0] resume_timer_q;

  // Tracking filter

  logic        settled_q;
  logic        decided_q;
  logic [$clog2(PULL_IN_CYCLES)-1:0] pull_count_q;
  logic signed [5:0] frac_q;
  logic        last_early_q;
  logic        trim_step_q;
  logic [7:0]  window_timer_q;
  logic signed [7:0] window_sum_q;
  logic [1:0]  step_run_q;
  logic        fast_q;
  logic        last_down_q;

  // Lock and loss-of-lock detectors

  logic [2:0]  win_cycle_q;
  logic [1:0]  win_count_q;
  logic        seen_early_q, seen_late_q;
  logic        decisions_ok_q;
  logic [5:0]  count_cycle_q;
  logic        count_ok_q;
  logic        locked_q, lol_q;
  logic [7:0]  same_run_q, rail_run_q;
  logic [8:0]  lock_timer_q;
  logic [2:0]  ahead_q;

  // Trim one LSB down for an early decision, up for a late one, held at the rails
  function automatic logic [7:0] trim_stepped(input logic [7:0] code, input logic down);
    if (down) return (code == 8'd0) ? code : code - 8'd1;
    else      return (code == 8'hff) ? code : code + 8'd1;
  endfunction

  function automatic logic [7:0] saturated_increment(input logic [7:0] value);
    return (value == 8'hff) ? value : value + 8'd1;
  endfunction

  // DIV edge counter in its own domain, Gray coded

  logic [9:0] div_bin_q, div_gray_q;
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_bin_q  <= '0;
      div_gray_q <= '0;
    end else begin
      div_bin_q  <= div_bin_q + 10'd1;
      div_gray_q <= (div_bin_q + 10'd1) ^ ((div_bin_q + 10'd1) >> 1);
    end
  end

  // Synchronise the Gray count into the REF domain

  logic [9:0] gray_meta_q, gray_sync_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta_q <= '0;
      gray_sync_q <= '0;
    end else begin
      gray_meta_q <= div_gray_q;
      gray_sync_q <= gray_meta_q;
    end
  end

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] value;
    value[9] = gray[9];
    for (int i = 8; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  logic [9:0] div_count, window_count;
  assign div_count    = gray_to_binary(gray_sync_q);
  assign window_count = div_count - div_mark_q;

  // REF watchdog clocked by DIV: a Gray count of REF edges that stops changing sets ref_lost

  logic [2:0] ref_bin_q, ref_gray_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_bin_q  <= '0;
      ref_gray_q <= '0;
    end else begin
      ref_bin_q  <= ref_bin_q + 3'd1;
      ref_gray_q <= (ref_bin_q + 3'd1) ^ ((ref_bin_q + 3'd1) >> 1);
    end
  end

  logic [2:0] ref_meta_q, ref_seen_q, ref_last_q;
  logic [3:0] quiet_q;
  logic       ref_lost_div_q, ack_meta_q, ack_sync_q, ref_ack_q;
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      ref_meta_q     <= '0;
      ref_seen_q     <= '0;
      ref_last_q     <= '0;
      quiet_q        <= '0;
      ref_lost_div_q <= 1'b0;
      ack_meta_q     <= 1'b0;
      ack_sync_q     <= 1'b0;
    end else begin
      ref_meta_q <= ref_gray_q;
      ref_seen_q <= ref_meta_q;
      ref_last_q <= ref_seen_q;
      ack_meta_q <= ref_ack_q;
      ack_sync_q <= ack_meta_q;
      if (ack_sync_q) begin
        ref_lost_div_q <= 1'b0;
        quiet_q        <= '0;
      end else if (ref_seen_q != ref_last_q) begin
        quiet_q <= '0;
      end else if (quiet_q == 4'(WATCHDOG_EDGES - 1)) begin
        ref_lost_div_q <= 1'b1;
      end else begin
        quiet_q <= quiet_q + 4'd1;
      end
    end
  end

  // Bring the watchdog's flag back once REF runs, and acknowledge it so that it re-arms
  logic ref_lost_meta_q, ref_lost_sync_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_lost_meta_q <= 1'b0;
      ref_lost_sync_q <= 1'b0;
      ref_ack_q       <= 1'b0;
    end else begin
      ref_lost_meta_q <= ref_lost_div_q;
      ref_lost_sync_q <= ref_lost_meta_q;
      ref_ack_q       <= ref_lost_sync_q;
    end
  end

  logic ref_lost_event;
  assign ref_lost_event = ref_lost_sync_q && !ref_ack_q;

  // REF's level at each DIV rise: 0 when DIV rose ahead of REF's rising edge. The sample is two REF falling
  // edges old when the REF domain reads it, well clear of DIV's edge (about 2 ns before the first of them).
  logic ref_at_div_q, ref_at_div_meta_q, ref_at_div_sync_q;
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) ref_at_div_q <= 1'b1;
    else        ref_at_div_q <= clk;
  end
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_at_div_meta_q <= 1'b1;
      ref_at_div_sync_q <= 1'b1;
    end else begin
      ref_at_div_meta_q <= ref_at_div_q;
      ref_at_div_sync_q <= ref_at_div_meta_q;
    end
  end

  // Capture EARLY on the falling edge

  logic early_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) early_q <= 1'b0;
    else        early_q <= early;
  end

  // Decisions of the searches and the detectors

  logic [9:0] window;
  logic       count_slow, count_surely_slow, count_surely_fast, band_qualifies;
  assign window            = long_q ? 10'(LONG_WINDOW) : 10'(SHORT_WINDOW);
  assign count_slow        = window_count < window;
  assign count_surely_slow = window_count <= window - 10'd2;
  assign count_surely_fast = window_count >= window + 10'd1;
  assign band_qualifies    = long_q ? window_count < window - 10'(BAND_MARGIN) : count_slow;

  logic in_track, tracking, window_end, window_ok, count_end, count_in_range, rail_push;
  assign in_track       = state_q == S_TRACK;
  assign tracking       = in_track && ctrl_q[CTRL_TRACK];
  assign window_end     = win_cycle_q == 3'd7;
  assign window_ok      = (seen_early_q || early_q) && (seen_late_q || !early_q);
  assign count_end      = count_cycle_q == 6'd63;
  assign count_in_range = window_count >= 10'd63 && window_count <= 10'd65;
  assign rail_push      = (trim_q == 8'hff && !early_q) || (trim_q == 8'd0 && early_q);

  // A run of equal decisions or rail pushes as long as LOCKCFG (one at least)
  function automatic logic run_limit(input logic [7:0] run);
    return run != 0 && run >= lockcfg_q;
  endfunction

  // Filter in once locked, after a pause once RETAIN falls; its tracking window and phase window
  logic              filter_in, window_done, window_step, window_down, phase_out;
  logic signed [7:0] window_sum_next;
  logic        [7:0] blank_end, window_last;
  logic signed [7:0] step_sum;
  assign filter_in       = in_track && locked_q && !resume_hold_q;
  assign blank_end       = fast_q ? 8'(FAST_BLANK_CYCLES) : 8'(BLANK_CYCLES);
  assign window_last     = fast_q ? 8'(FAST_BLANK_CYCLES + FAST_WINDOW_CYCLES - 1)
                                  : 8'(BLANK_CYCLES + WINDOW_CYCLES - 1);
  assign step_sum        = fast_q ? 8'(FAST_STEP_MARGIN) : 8'(STEP_MARGIN);
  assign window_sum_next = window_sum_q + (early_q ? -8'sd1 : 8'sd1);
  assign window_done     = window_timer_q == window_last;
  assign window_step     = window_sum_next >= step_sum || window_sum_next <= -step_sum;
  assign window_down     = window_sum_next < 0;
  assign phase_out       = tracking && settled_q && filter_in && window_done && window_step &&
                           step_run_q == 2'(PHASE_STEPS) && window_down == last_down_q;

  // A slip ahead: DIV ahead of REF's rise for AHEAD_EDGES DIV edges in a row, with the filter in
  logic slip_ahead;
  assign slip_ahead = filter_in && !ref_at_div_sync_q && ahead_q == 3'(AHEAD_EDGES - 1);

  // Equal decisions count only with the filter out: with it in, one-sided runs of a window are normal
  logic lose_lock, acquire_fail, gain_lock;
  assign lose_lock = in_track && locked_q &&
                     ((count_end && !count_in_range) || phase_out || slip_ahead ||
                      (!filter_in && run_limit(same_run_q)) || (tracking && run_limit(rail_run_q)) ||
                      ref_lost_event);
  assign acquire_fail = in_track && acquiring_q && ctrl_q[CTRL_TRACK] &&
                        (run_limit(rail_run_q) || lock_timer_q == 9'(LOCK_TIMEOUT) || ref_lost_event);
  assign gain_lock = in_track && !locked_q && decisions_ok_q && count_ok_q;

  // Search steps: the band range's low end and the trim's bits kept so far, after this count
  logic [3:0] band_lo_next;
  logic       marginal_next;
  logic [7:0] trim_result_next;
  assign band_lo_next     = band_qualifies ? band_q : band_lo_q;
  assign marginal_next    = band_qualifies ? window_count == window - 10'd1 : marginal_q;
  // A count resolves one edge, so the trial at 16 codes (the last step in the bottom bin) keeps its bit unless
  // the ring is surely fast there: a count equal to the window leaves the target anywhere within about 16
  // codes, and taking it as fast would step the band down for a target 20 codes above the rail
  assign trim_result_next = (trim_q == 8'd16 ? !count_surely_fast : count_slow) ? trim_q : trim_result_q;

  logic searching;
  assign searching = state_q == S_BAND_SEARCH || state_q == S_TRIM_SEARCH || state_q == S_INJ_SETTLE ||
                     state_q == S_SYNC || state_q == S_SYNC_WAIT;

  logic n_legal, trim_writable, rerun_n, rerun_band;
  assign n_legal       = reg_wdata >= 16'd10 && reg_wdata <= 16'd18;
  assign trim_writable = state_q == S_IDLE || (state_q == S_TRACK && !ctrl_q[CTRL_TRACK]);
  assign rerun_n       = reg_we && reg_addr == ADDR_NSEL && n_legal && state_q != S_IDLE;
  assign rerun_band    = reg_we && reg_addr == ADDR_BAND && state_q != S_IDLE;

  // Registers, sequencer, searches, tracking filter and detectors

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_q         <= '0;
      nsel_q         <= 5'd16;
      band_q         <= 4'd0;
      trim_q         <= 8'd128;
      lockcfg_q      <= 8'd32;
      bad_n_q        <= 1'b0;
      ref_lost_q     <= 1'b0;
      state_q        <= S_IDLE;
      run_q          <= RUN_FULL;
      timer_q        <= '0;
      counting_q     <= 1'b0;
      long_q         <= 1'b0;
      div_mark_q     <= '0;
      band_lo_q      <= '0;
      band_step_q    <= '0;
      marginal_q     <= 1'b0;
      recount_q      <= 1'b0;
      upper_close_q  <= 1'b0;
      trim_result_q  <= '0;
      trim_bit_q     <= '0;
      researched_q   <= 1'b0;
      verify_q       <= 1'b0;
      tries_q        <= '0;
      trusted_q      <= 1'b0;
      acquiring_q    <= 1'b0;
      hold_q         <= '0;
      resync_q       <= '0;
      from_pause_q   <= 1'b0;
      resume_hold_q  <= 1'b0;
      resume_timer_q <= '0;
      settled_q      <= 1'b0;
      decided_q      <= 1'b0;
      pull_count_q   <= '0;
      frac_q         <= '0;
      last_early_q   <= 1'b0;
      trim_step_q    <= 1'b0;
      window_timer_q <= '0;
      window_sum_q   <= '0;
      step_run_q     <= '0;
      fast_q         <= 1'b0;
      last_down_q    <= 1'b0;
      win_cycle_q    <= '0;
      win_count_q    <= '0;
      seen_early_q   <= 1'b0;
      seen_late_q    <= 1'b0;
      decisions_ok_q <= 1'b0;
      count_cycle_q  <= '0;
      count_ok_q     <= 1'b0;
      locked_q       <= 1'b0;
      lol_q          <= 1'b0;
      same_run_q     <= '0;
      rail_run_q     <= '0;
      lock_timer_q   <= '0;
      ahead_q        <= '0;
    end else begin
      trim_step_q <= 1'b0;
      if (timer_q != 0) timer_q <= timer_q - 9'd1;
      if (hold_q != 0) hold_q <= hold_q - 4'd1;
      if (ref_lost_event) ref_lost_q <= 1'b1;

      // Register writes
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL:    ctrl_q <= reg_wdata[6:0];
          ADDR_NSEL:    begin
                          bad_n_q <= !n_legal;
                          if (n_legal) nsel_q <= reg_wdata[4:0];
                        end
          ADDR_BAND:    band_q <= reg_wdata[3:0];
          ADDR_TRIM:    if (trim_writable) begin
                          trim_q <= reg_wdata[7:0];
                          hold_q <= 4'(HOLD_CYCLES);
                        end
          ADDR_STATUS:  ref_lost_q <= 1'b0;
          ADDR_LOCKCFG: lockcfg_q <= reg_wdata[7:0];
          default: ;
        endcase
      end

      // Sequencer
      case (state_q)
        S_IDLE: begin
          tries_q     <= '0;
          acquiring_q <= 1'b0;
          trusted_q   <= 1'b0;
          if (ctrl_q[CTRL_START]) begin
            state_q   <= S_BIAS_WAIT;
            timer_q   <= 9'(BIAS_CYCLES - 1);
            run_q     <= RUN_FULL;
            if (ctrl_q[CTRL_RESUME]) run_q <= RUN_HELD;
            trusted_q <= ctrl_q[CTRL_RESUME];
          end
        end

        S_BIAS_WAIT: if (timer_q == 0) begin
          state_q <= S_RING_RST;
          timer_q <= 9'(RING_CYCLES - 1);
        end

        // Leave the ring reset for a search or the held codes
        S_RING_RST: if (timer_q == 0) begin
          from_pause_q <= 1'b0;
          researched_q <= 1'b0;
          verify_q     <= 1'b0;
          counting_q   <= 1'b0;
          upper_close_q <= 1'b0;
          timer_q      <= 9'(SETTLE_CYCLES - 1);
          case (run_q)
            RUN_FULL: begin
              state_q     <= S_BAND_SEARCH;
              band_lo_q   <= 4'd0;
              band_step_q <= 4'd8;
              marginal_q  <= 1'b0;
              recount_q   <= 1'b0;
              band_q      <= 4'd8;
              trim_q      <= 8'd0;
              long_q      <= 1'b0;
            end
            RUN_TRIM: begin
              state_q       <= S_TRIM_SEARCH;
              trim_result_q <= 8'd0;
              trim_bit_q    <= 8'h80;
              trim_q        <= 8'h80;
              long_q        <= 1'b0;
            end
            default: begin
              state_q <= S_INJ_SETTLE;
              timer_q <= 9'(INJ_CYCLES - 1);
            end
          endcase
        end

        // Band at trim 0: the highest band whose count is below the target, by binary search. The last
        // decision, on a 256-cycle count, takes the band above the coarse choice, or the coarse choice
        // itself when its 64-cycle count was one short of the target and so could sit at the target.
        S_BAND_SEARCH: if (timer_q == 0) begin
          if (!counting_q) begin
            div_mark_q <= div_count;
            counting_q <= 1'b1;
            timer_q    <= long_q ? 9'(LONG_WINDOW - 1) : 9'(SHORT_WINDOW - 1);
          end else if (!long_q && window_count == window) begin
            // A 64-cycle count equal to the target leaves the band anywhere within 1.6% of it, either
            // side: count the same band again over 256 cycles rather than guess, since a band taken
            // too low ends its trim search at the top rail and costs a second search
            div_mark_q <= div_count;
            long_q     <= 1'b1;
            recount_q  <= 1'b1;
            timer_q    <= 9'(LONG_WINDOW - 1);
          end else begin
            counting_q <= 1'b0;
            timer_q    <= 9'(SETTLE_CYCLES - 1);
            if (recount_q) begin
              // Bands are 6.6 to 7.6% apart, so with this band within 1.6% of the target the band below
              // is at least 4.7% slow and the band above at least 4.9% fast: the recount decides alone
              if (!band_qualifies && band_q != 4'd0) band_q <= band_q - 4'd1;
              upper_close_q <= !band_qualifies && band_q != 4'd0 && count_slow;
              recount_q     <= 1'b0;
              state_q       <= S_TRIM_SEARCH;
              trim_result_q <= 8'd0;
              trim_bit_q    <= 8'h80;
              trim_q        <= 8'h80;
              long_q        <= 1'b0;
            end else if (band_step_q == 4'd1) begin
              if (!band_qualifies) begin
                if (!marginal_q)            band_q <= band_lo_q;
                else if (band_q != 4'd0)    band_q <= band_q - 4'd1;
              end
              upper_close_q <= !band_qualifies && count_slow &&
                               (marginal_q ? band_q != 4'd0 : band_lo_q + 4'd1 == band_q);
              state_q       <= S_TRIM_SEARCH;
              trim_result_q <= 8'd0;
              trim_bit_q    <= 8'h80;
              trim_q        <= 8'h80;
              long_q        <= 1'b0;
            end else begin
              band_lo_q   <= band_lo_next;
              marginal_q  <= marginal_next;
              band_step_q <= band_step_q >> 1;
              long_q      <= (band_step_q >> 1) == 4'd1;
              if ((band_step_q >> 1) == 4'd1 && marginal_next) band_q <= band_lo_next;
              else band_q <= band_lo_next + (band_step_q >> 1);
            end
          end
        end

        // Trim by successive approximation down to 32 codes, or 16 in a bin at a rail, then mid-step; near a rail the band
        // steps toward it once, and at the last band a count at the rail decides fail
        S_TRIM_SEARCH: if (timer_q == 0) begin
          if (!counting_q) begin
            div_mark_q <= div_count;
            counting_q <= 1'b1;
            timer_q    <= long_q ? 9'(LONG_WINDOW - 1) : 9'(SHORT_WINDOW - 1);
          end else begin
            counting_q <= 1'b0;
            timer_q    <= 9'(SETTLE_CYCLES - 1);
            if (verify_q) begin
              if (trim_q == 8'hff ? count_surely_slow : count_surely_fast) begin
                state_q <= S_FAIL;
              end else begin
                trim_q  <= trim_result_q | 8'd8;
                state_q <= S_INJ_SETTLE;
                timer_q <= 9'(INJ_CYCLES - 1);
              end
            end else if (trim_bit_q == 8'd32 && trim_result_next != 8'h00 && trim_result_next != 8'he0) begin
              // A 32-code bin clear of both rails: its middle is within 16 codes (0.6%) of the target,
              // which the tracking's pull-in covers in about 32 cycles, where the 16-code step's count
              // takes 264. Only a bin at a rail is searched on, for the rail decisions below.
              trim_result_q <= trim_result_next;
              trim_q        <= trim_result_next | 8'd16;
              state_q       <= S_INJ_SETTLE;
              timer_q       <= 9'(INJ_CYCLES - 1);
            end else if (trim_bit_q != 8'd16) begin
              trim_result_q <= trim_result_next;
              trim_bit_q    <= trim_bit_q >> 1;
              trim_q        <= trim_result_next | (trim_bit_q >> 1);
              long_q        <= (trim_bit_q >> 1) < LONG_BELOW;
            end else begin
              trim_result_q <= trim_result_next;
              long_q        <= 1'b1;
              if (trim_result_next == 8'hf0 && band_q != 4'd15 && !researched_q && upper_close_q) begin
                researched_q  <= 1'b1;
                band_q        <= band_q + 4'd1;
                trim_q        <= UPPER_CLOSE_TRIM;
                state_q       <= S_INJ_SETTLE;
                timer_q       <= 9'(INJ_CYCLES - 1);
              end else if (trim_result_next == 8'hf0 && band_q != 4'd15 && !researched_q) begin
                researched_q  <= 1'b1;
                band_q        <= band_q + 4'd1;
                trim_result_q <= 8'd0;
                trim_bit_q    <= 8'h80;
                trim_q        <= 8'h80;
                long_q        <= 1'b0;
              end else if (trim_result_next == 8'h00 && band_q != 4'd0 && !researched_q) begin
                researched_q  <= 1'b1;
                band_q        <= band_q - 4'd1;
                trim_result_q <= 8'd0;
                trim_bit_q    <= 8'h80;
                trim_q        <= 8'h80;
                long_q        <= 1'b0;
              end else if (trim_result_next == 8'hf0 && band_q == 4'd15) begin
                verify_q <= 1'b1;
                trim_q   <= 8'hff;
              end else if (trim_result_next == 8'h00 && band_q == 4'd0) begin
                verify_q <= 1'b1;
                trim_q   <= 8'h00;
              end else begin
                trim_q  <= trim_result_next | 8'd8;
                state_q <= S_INJ_SETTLE;
                timer_q <= 9'(INJ_CYCLES - 1);
              end
            end
          end
        end

        S_INJ_SETTLE: if (timer_q == 0) begin
          state_q <= S_SYNC;
          timer_q <= 9'(SYNC_CYCLES - 1);
        end

        S_SYNC: if (timer_q == 0) begin
          state_q <= S_SYNC_WAIT;
          timer_q <= 9'(SYNC_CYCLES - 1);
        end

        // After a pause the codes are the lock codes: the filter stays settled, and RETAIN waits for
        // the first reversal, once injection has pulled in the ring's restart phase
        S_SYNC_WAIT: if (timer_q == 0) begin
          state_q        <= S_TRACK;
          settled_q      <= from_pause_q;
          resume_hold_q  <= from_pause_q;
          resume_timer_q <= 6'(RESUME_CYCLES);
          from_pause_q   <= 1'b0;
          decided_q      <= 1'b0;
          pull_count_q   <= '0;
          frac_q         <= '0;
          if (!locked_q) acquiring_q <= 1'b1;
        end

        S_TRACK: if (ctrl_q[CTRL_PAUSE]) state_q <= S_PAUSE_INJ;

        S_PAUSE_INJ: state_q <= S_PAUSED;

        S_PAUSED: if (!ctrl_q[CTRL_PAUSE]) begin
          state_q      <= S_RESTART;
          from_pause_q <= 1'b1;
          timer_q <= 9'(RESTART_CYCLES - 1);
        end

        S_RESTART: if (timer_q == 0) begin
          state_q <= S_INJ_SETTLE;
          timer_q <= 9'(INJ_CYCLES - 1);
        end

        // Held until CTRL.start drops or N or BAND is written
        S_FAIL: ;

        default: state_q <= S_IDLE;
      endcase

      // Step the trim: pull-in, a back-off on the first reversal, the accumulator, then with the filter
      // in one window's decisions after each step's ramp
      if (!(tracking && settled_q && filter_in)) begin
        window_timer_q <= '0;
        window_sum_q   <= '0;
        step_run_q     <= '0;
        fast_q         <= 1'b0;
      end
      if (tracking) begin
        last_early_q <= early_q;
        decided_q    <= 1'b1;
        if (!settled_q) begin
          if (decided_q && early_q != last_early_q) begin
            settled_q   <= 1'b1;
            trim_step_q <= 1'b1;
            trim_q      <= trim_stepped(trim_q, early_q);
          end else if (pull_count_q == $bits(pull_count_q)'(PULL_IN_CYCLES - 1)) begin
            pull_count_q <= '0;
            trim_step_q  <= 1'b1;
            trim_q       <= trim_stepped(trim_q, early_q);
          end else begin
            pull_count_q <= pull_count_q + 1'b1;
          end
        end else if (filter_in) begin
          window_timer_q <= window_timer_q + 8'd1;
          if (window_timer_q >= blank_end) window_sum_q <= window_sum_next;
          if (window_done) begin
            window_sum_q   <= '0;
            window_timer_q <= window_step ? 8'd0 : 8'(BLANK_CYCLES);
            if (window_step) begin
              trim_step_q <= 1'b1;
              trim_q      <= trim_stepped(trim_q, window_down);
              last_down_q <= window_down;
              fast_q      <= step_run_q != 0 && window_down == last_down_q;
              if (step_run_q == 0 || window_down != last_down_q) step_run_q <= 2'd1;
              else if (step_run_q != 2'd3)                         step_run_q <= step_run_q + 2'd1;
            end else begin
              step_run_q <= '0;
              fast_q     <= 1'b0;
            end
          end
        end else if (early_q && frac_q == -6'(ACC_LIMIT)) begin
          frac_q      <= '0;
          trim_step_q <= 1'b1;
          trim_q      <= trim_stepped(trim_q, 1'b1);
        end else if (!early_q && frac_q == 6'(ACC_LIMIT)) begin
          frac_q      <= '0;
          trim_step_q <= 1'b1;
          trim_q      <= trim_stepped(trim_q, 1'b0);
        end else begin
          frac_q <= early_q ? frac_q - 6'sd1 : frac_q + 6'sd1;
        end
      end

      // Detectors: decisions both ways in 4 windows of 8, DIV against REF over 64 cycles, runs of
      // equal decisions and of pushes past a rail, and the time to lock
      if (in_track) begin
        win_cycle_q <= win_cycle_q + 3'd1;
        if (window_end) begin
          seen_early_q <= 1'b0;
          seen_late_q  <= 1'b0;
          if (window_ok) begin
            if (win_count_q == 2'd3) decisions_ok_q <= 1'b1;
            else win_count_q <= win_count_q + 2'd1;
          end else begin
            win_count_q    <= '0;
            decisions_ok_q <= 1'b0;
          end
        end else begin
          seen_early_q <= seen_early_q || early_q;
          seen_late_q  <= seen_late_q || !early_q;
        end

        count_cycle_q <= count_cycle_q + 6'd1;
        if (count_end) begin
          count_ok_q <= count_in_range;
          div_mark_q <= div_count;
        end

        ahead_q      <= (filter_in && !ref_at_div_sync_q && ahead_q != 3'(AHEAD_EDGES - 1)) ? ahead_q + 3'd1 : 3'd0;
        same_run_q   <= (same_run_q != 0 && early_q == last_early_q) ? saturated_increment(same_run_q) : 8'd1;
        rail_run_q   <= (tracking && rail_push) ? saturated_increment(rail_run_q) : 8'd0;
        lock_timer_q <= (lock_timer_q == 9'(LOCK_TIMEOUT)) ? lock_timer_q : lock_timer_q + 9'd1;
        if (!tracking) last_early_q <= early_q;

        if (same_run_q != 0 && early_q != last_early_q) resume_hold_q <= 1'b0;
        if (resume_timer_q != 0) resume_timer_q <= resume_timer_q - 6'd1;
        if (resume_timer_q == 6'd1) resume_hold_q <= 1'b0;

        if (resync_q != 0) resync_q <= resync_q - 2'd1;
        else if (tracking && acquiring_q && same_run_q != 0 && same_run_q % 8'(RESYNC_EVERY) == 0)
          resync_q <= 2'(SYNC_CYCLES);
      end else begin
        win_cycle_q    <= '0;
        win_count_q    <= '0;
        seen_early_q   <= 1'b0;
        seen_late_q    <= 1'b0;
        decisions_ok_q <= 1'b0;
        count_cycle_q  <= '0;
        count_ok_q     <= 1'b0;
        same_run_q     <= '0;
        rail_run_q     <= '0;
        lock_timer_q   <= '0;
        ahead_q        <= '0;
        resync_q       <= '0;
        if (state_q != S_PAUSE_INJ && state_q != S_PAUSED && state_q != S_RESTART && state_q != S_INJ_SETTLE &&
            state_q != S_SYNC && state_q != S_SYNC_WAIT)
          resume_hold_q <= 1'b0;
        if (state_q != S_BAND_SEARCH && state_q != S_TRIM_SEARCH) div_mark_q <= div_count;
      end

      // Lock, and what follows its loss or a failed acquisition. A loss of lock, or of REF while tracking,
      // relocks from the held codes (injection settle, SYNC), with or without auto relock; an acquisition
      // that fails after it, or after a search, searches again with auto relock (two tries), else fails
      if (gain_lock && !lose_lock && !acquire_fail) begin
        locked_q    <= 1'b1;
        lol_q       <= 1'b0;
        tries_q     <= '0;
        acquiring_q <= 1'b0;
      end
      if (lose_lock || acquire_fail) begin
        locked_q    <= 1'b0;
        lol_q       <= lol_q || lose_lock;
        trusted_q   <= 1'b0;
        acquiring_q <= 1'b0;
        if (lose_lock || ref_lost_event) begin
          state_q <= S_INJ_SETTLE;
          timer_q <= 9'(RELOCK_SETTLE_CYCLES - 1);
        end else if (ctrl_q[CTRL_RELOCK] && tries_q != 2'(RELOCK_TRIES)) begin
          tries_q <= tries_q + 2'd1;
          state_q <= S_RING_RST;
          timer_q <= 9'(RING_CYCLES - 1);
          run_q   <= RUN_FULL;
        end else begin
          state_q <= S_FAIL;
        end
      end

      // A missing REF during a search spoils its counts: search again
      if (ref_lost_event && searching) begin
        state_q <= S_RING_RST;
        timer_q <= 9'(RING_CYCLES - 1);
      end

      // A new N or band while running: the sequence again, injection off
      if (rerun_n || rerun_band) begin
        state_q     <= S_RING_RST;
        timer_q     <= 9'(RING_CYCLES - 1);
        if (rerun_n)                  run_q <= RUN_FULL;
        else if (ctrl_q[CTRL_RESUME]) run_q <= RUN_HELD;
        else                          run_q <= RUN_TRIM;
        locked_q    <= 1'b0;
        lol_q       <= 1'b0;
        tries_q     <= '0;
        trusted_q   <= 1'b0;
        acquiring_q <= 1'b0;
      end

      if (!ctrl_q[CTRL_START] && state_q != S_IDLE) begin
        state_q  <= S_IDLE;
        locked_q <= 1'b0;
        lol_q    <= 1'b0;
      end
    end
  end

  // Outputs

  logic released;
  assign released = in_track && (locked_q || trusted_q);

  always_comb begin
    bias_en  = state_q != S_IDLE;
    ring_rst = state_q == S_RING_RST;
    pause    = state_q == S_RING_RST || state_q == S_PAUSED;
    inj_en   = (state_q == S_INJ_SETTLE || state_q == S_SYNC || state_q == S_SYNC_WAIT || state_q == S_TRACK)
               && !ref_lost_div_q;
    div_sync = state_q == S_SYNC || resync_q != 0;
    // Starve-line filter in from lock; the bypass is closed through searches, pull-in and a lost REF
    filt     = filter_in && !ref_lost_div_q;
    retain   = ctrl_q[CTRL_RETAIN] || !released || lol_q || ref_lost_div_q || hold_q != 0 || resume_hold_q
               || (ctrl_q[CTRL_RETAIN_TRACK] && trim_step_q);
    for (int i = 0; i < 15; i++) band_therm[i] = band_q > 4'(i);
    trim     = trim_q;
    nsel     = nsel_q;
    locked   = locked_q && !ref_lost_div_q;
    lol      = lol_q || (locked_q && ref_lost_div_q);
    fail     = state_q == S_FAIL;
  end

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {9'd0, ctrl_q};
      ADDR_NSEL:    reg_rdata = {11'd0, nsel_q};
      ADDR_BAND:    reg_rdata = {12'd0, band_q};
      ADDR_TRIM:    reg_rdata = {8'd0, trim_q};
      ADDR_STATUS:  reg_rdata = {7'd0, ref_lost_q || ref_lost_div_q, bad_n_q, fail, lol, locked, state_q};
      ADDR_LOCKCFG: reg_rdata = {8'd0, lockcfg_q};
      default:      reg_rdata = 16'd0;
    endcase
  end

endmodule
