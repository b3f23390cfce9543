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

  localparam int CTRL_START       = 0;
  localparam int CTRL_PAUSE       = 1;
  localparam int CTRL_RETAIN      = 2;
  localparam int CTRL_RETAIN_TRACK = 3;
  localparam int CTRL_TRACK       = 4;
  localparam int CTRL_RESUME      = 5;

  typedef enum logic [3:0] {
    S_IDLE       = 4'd0,
    S_BIAS_WAIT  = 4'd1,
    S_RING_RST   = 4'd2,
    S_INJ_SETTLE = 4'd4,
    S_SYNC       = 4'd5,
    S_SYNC_WAIT  = 4'd6,
    S_TRACK      = 4'd7,
    S_PAUSE_INJ  = 4'd8,
    S_PAUSED     = 4'd9,
    S_RESTART    = 4'd10
  } state_t;

  localparam int BIAS_CYCLES   = 64;
  localparam int RING_CYCLES   = 8;
  localparam int INJ_CYCLES    = 4;
  localparam int SYNC_CYCLES   = 2;
  localparam int RESTART_CYCLES = 2;

  // Pull-in steps no faster than the sampled phase answers a trim step (about two cycles at
  // beta 0.4), and once settled a code step needs four net decisions of one sign.
  localparam int PULL_IN_CYCLES = 2;
  localparam int ACC_LIMIT      = 3;

  // Registers

  logic [6:0] ctrl_q;
  logic [4:0] nsel_q;
  logic [3:0] band_q;
  logic [7:0] trim_q;
  logic [7:0] lockcfg_q;
  logic       bad_n_q;
  state_t     state_q;
  logic [6:0] timer_q;

  logic n_legal;
  assign n_legal = (reg_wdata[4:0] >= 5'd10) && (reg_wdata[4:0] <= 5'd18);

  // Tracking filter state
  logic        settled_q;
  logic        decided_q;
  logic [$clog2(PULL_IN_CYCLES)-1:0] pull_count_q;
  logic signed [5:0] frac_q;
  logic        last_early_q;
  logic        trim_step_q;

  // Trim one LSB down for an early decision, up for a late one, held at the rails
  function automatic logic [7:0] trim_stepped(input logic [7:0] code, input logic down);
    if (down) return (code == 8'd0) ? code : code - 8'd1;
    else      return (code == 8'hff) ? code : code + 8'd1;
  endfunction

  // Lock detector state
  logic [2:0]  win_cycle_q;
  logic [1:0]  win_count_q;
  logic        seen_early_q, seen_late_q;
  logic        decisions_ok_q;
  logic [5:0]  count_cycle_q;
  logic [7:0]  div_start_q;
  logic        count_ok_q;
  logic        locked_q, lol_q;
  logic [5:0]  same_run_q;

  // DIV edge counter in its own domain, Gray coded

  logic [7:0] div_bin_q, div_gray_q;
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_bin_q  <= '0;
      div_gray_q <= '0;
    end else begin
      div_bin_q  <= div_bin_q + 8'd1;
      div_gray_q <= (div_bin_q + 8'd1) ^ ((div_bin_q + 8'd1) >> 1);
    end
  end

  // Synchronise the Gray count into the REF domain

  logic [7:0] gray_meta_q, gray_sync_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta_q <= '0;
      gray_sync_q <= '0;
    end else begin
      gray_meta_q <= div_gray_q;
      gray_sync_q <= gray_meta_q;
    end
  end

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] value;
    value[7] = gray[7];
    for (int i = 6; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  logic [7:0] div_count;
  assign div_count = gray_to_binary(gray_sync_q);

  // Capture EARLY on the falling edge

  logic early_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) early_q <= 1'b0;
    else        early_q <= early;
  end

  logic tracking;
  assign tracking = (state_q == S_TRACK) && ctrl_q[CTRL_TRACK];

  // Register writes, sequencer and tracking filter

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_q       <= '0;
      nsel_q       <= 5'd16;
      band_q       <= 4'd0;
      trim_q       <= 8'd128;
      lockcfg_q    <= 8'd32;
      bad_n_q      <= 1'b0;
      state_q      <= S_IDLE;
      timer_q      <= '0;
      settled_q    <= 1'b0;
      decided_q    <= 1'b0;
      pull_count_q <= '0;
      frac_q       <= '0;
      last_early_q <= 1'b0;
      trim_step_q  <= 1'b0;
    end else begin
      trim_step_q <= 1'b0;
      if (timer_q != 0) timer_q <= timer_q - 7'd1;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL:    ctrl_q <= reg_wdata[6:0];
          ADDR_NSEL:    if (n_legal) nsel_q <= reg_wdata[4:0];
                        else bad_n_q <= 1'b1;
          ADDR_BAND:    band_q <= reg_wdata[3:0];
          ADDR_TRIM:    if (!tracking) trim_q <= reg_wdata[7:0];
          ADDR_LOCKCFG: lockcfg_q <= reg_wdata[7:0];
          default: ;
        endcase
      end

      case (state_q)
        S_IDLE: if (ctrl_q[CTRL_START]) begin
          state_q <= S_BIAS_WAIT;
          timer_q <= 7'(BIAS_CYCLES - 1);
        end
        S_BIAS_WAIT: if (timer_q == 0) begin
          state_q <= S_RING_RST;
          timer_q <= 7'(RING_CYCLES - 1);
        end
        S_RING_RST: if (timer_q == 0) begin
          // Searches are not built yet: both paths start from the held codes
          state_q <= S_INJ_SETTLE;
          timer_q <= 7'(INJ_CYCLES - 1);
        end
        S_INJ_SETTLE: if (timer_q == 0) begin
          state_q <= S_SYNC;
          timer_q <= 7'(SYNC_CYCLES - 1);
        end
        S_SYNC: if (timer_q == 0) begin
          state_q <= S_SYNC_WAIT;
          timer_q <= 7'(SYNC_CYCLES - 1);
        end
        S_SYNC_WAIT: if (timer_q == 0) begin
          state_q      <= S_TRACK;
          settled_q    <= 1'b0;
          decided_q    <= 1'b0;
          pull_count_q <= '0;
          frac_q       <= '0;
        end
        S_TRACK: if (ctrl_q[CTRL_PAUSE]) state_q <= S_PAUSE_INJ;
        S_PAUSE_INJ: state_q <= S_PAUSED;
        S_PAUSED: if (!ctrl_q[CTRL_PAUSE]) begin
          state_q <= S_RESTART;
          timer_q <= 7'(RESTART_CYCLES - 1);
        end
        S_RESTART: if (timer_q == 0) begin
          state_q <= S_INJ_SETTLE;
          timer_q <= 7'(INJ_CYCLES - 1);
        end
        default: ;
      endcase

      if (!ctrl_q[CTRL_START] && state_q != S_IDLE) state_q <= S_IDLE;

      // Step the trim: pull-in, a back-off on the first reversal, then the accumulator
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
    end
  end

  // Lock detector: decisions both ways in 4 windows of 8, DIV count against REF over 64

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      win_cycle_q    <= '0;
      win_count_q    <= '0;
      seen_early_q   <= 1'b0;
      seen_late_q    <= 1'b0;
      decisions_ok_q <= 1'b0;
      count_cycle_q  <= '0;
      div_start_q    <= '0;
      count_ok_q     <= 1'b0;
      locked_q       <= 1'b0;
      lol_q          <= 1'b0;
      same_run_q     <= '0;
    end else if (state_q != S_TRACK) begin
      win_cycle_q    <= '0;
      win_count_q    <= '0;
      seen_early_q   <= 1'b0;
      seen_late_q    <= 1'b0;
      decisions_ok_q <= 1'b0;
      count_cycle_q  <= '0;
      div_start_q    <= div_count;
      count_ok_q     <= 1'b0;
      same_run_q     <= '0;
      if (state_q == S_IDLE) begin
        locked_q <= 1'b0;
        lol_q    <= 1'b0;
      end
    end else begin
      seen_early_q <= (win_cycle_q == 3'd7) ? 1'b0 : (seen_early_q | early_q);
      seen_late_q  <= (win_cycle_q == 3'd7) ? 1'b0 : (seen_late_q | !early_q);
      win_cycle_q  <= win_cycle_q + 3'd1;
      if (win_cycle_q == 3'd7) begin
        if ((seen_early_q | early_q) && (seen_late_q | !early_q)) begin
          if (win_count_q == 2'd3) decisions_ok_q <= 1'b1;
          else win_count_q <= win_count_q + 2'd1;
        end else begin
          win_count_q    <= '0;
          decisions_ok_q <= 1'b0;
        end
      end

      count_cycle_q <= count_cycle_q + 6'd1;
      if (count_cycle_q == 6'd63) begin
        count_ok_q  <= ((div_count - div_start_q) >= 8'd63) && ((div_count - div_start_q) <= 8'd65);
        div_start_q <= div_count;
        if (locked_q && !(((div_count - div_start_q) >= 8'd63) && ((div_count - div_start_q) <= 8'd65)))
          lol_q <= 1'b1;
      end

      same_run_q <= (early_q == last_early_q) ? ((same_run_q == 6'd63) ? same_run_q : same_run_q + 6'd1) : 6'd0;
      if (locked_q && same_run_q >= 6'(lockcfg_q)) lol_q <= 1'b1;

      if (decisions_ok_q && count_ok_q) locked_q <= 1'b1;
      if (lol_q) locked_q <= 1'b0;
    end
  end

  // Outputs

  logic resumed;
  assign resumed = ctrl_q[CTRL_RESUME] && state_q == S_TRACK;

  always_comb begin
    bias_en  = state_q != S_IDLE;
    ring_rst = state_q == S_RING_RST;
    pause    = state_q == S_RING_RST || state_q == S_PAUSED;
    inj_en   = state_q == S_INJ_SETTLE || state_q == S_SYNC || state_q == S_SYNC_WAIT || state_q == S_TRACK;
    div_sync = state_q == S_SYNC;
    retain   = ctrl_q[CTRL_RETAIN] || !(locked_q || resumed) || lol_q
               || (ctrl_q[CTRL_RETAIN_TRACK] && trim_step_q);
    for (int i = 0; i < 15; i++) band_therm[i] = band_q > 4'(i);
    trim     = trim_q;
    nsel     = nsel_q;
    locked   = locked_q;
    lol      = lol_q;
    fail     = 1'b0;
  end

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {9'd0, ctrl_q};
      ADDR_NSEL:    reg_rdata = {11'd0, nsel_q};
      ADDR_BAND:    reg_rdata = {12'd0, band_q};
      ADDR_TRIM:    reg_rdata = {8'd0, trim_q};
      ADDR_STATUS:  reg_rdata = {7'd0, 1'b0, bad_n_q, 1'b0, lol_q, locked_q, state_q};
      ADDR_LOCKCFG: reg_rdata = {8'd0, lockcfg_q};
      default:      reg_rdata = 16'd0;
    endcase
  end

endmodule
