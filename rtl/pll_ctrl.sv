`timescale 1ns/1ps

// Calibration and lock control of the strobe PLL, clocked by the reference.
// After power-up it searches the ring band at vmid, counts the ring at vlo, vmid and vhi, trims
// the TA gain and pump current to the gain at the lock point, and releases the loop. It then
// counts 64-cycle windows for lock and loss of lock. Every count is exact oscillator cycles,
// 8 * counter + cnt_lsb, read four cycles after the gate closes, when nothing moves.
module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  output logic [7:0] rdata,
  input  logic       cnt_ck,
  input  logic [2:0] cnt_lsb,
  output logic       cnt_en,
  output logic       cnt_clr,
  output logic       pd,
  output logic       ldo_en,
  output logic       kick,
  output logic [4:0] band,
  output logic       ta_en,
  output logic [2:0] ta_gain,
  output logic [3:0] icp,
  output logic       pfd_rst,
  output logic       pre_en,
  output logic [1:0] pre_sel,
  output logic [4:0] ndiv,
  output logic       div_rst,
  output logic       locked,
  output logic       lol,
  output logic       cal_done,
  output logic       cal_fail
);

  typedef enum logic [2:0] {OFF, POWERUP, BAND, KVCO, TRIM, RELEASE, TRACK, FAIL} state_t;
  typedef enum logic [1:0] {GATE_IDLE, GATE_SETTLE, GATE_OPEN, GATE_READ} gate_t;

  localparam logic [1:0] VLO  = 2'd0;
  localparam logic [1:0] VMID = 2'd1;
  localparam logic [1:0] VHI  = 2'd2;

  localparam logic [2:0] CAUSE_NONE  = 3'd0;
  localparam logic [2:0] CAUSE_REACH = 3'd1;
  localparam logic [2:0] CAUSE_SLOPE = 3'd2;
  localparam logic [2:0] CAUSE_TABLE = 3'd3;
  localparam logic [2:0] CAUSE_LOCK  = 3'd4;
  localparam logic [2:0] CAUSE_DEAD  = 3'd5;

  localparam int POWERUP_CYCLES = 50;
  localparam int LOCK_TIMEOUT   = 500;
  localparam int READ_CYCLES    = 4;

  localparam logic [9:0] GAIN_K_DEFAULT = 10'd380;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Registers
  logic       enable, auto_recal, band_override, trim_override, ta_enable;
  logic [4:0] ratio, band_manual;
  logic [2:0] ta_gain_manual;
  logic [3:0] icp_manual;
  logic [9:0] gain_k;
  logic       lol_clear;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      enable         <= 1'b1;
      auto_recal     <= 1'b1;
      band_override  <= 1'b0;
      trim_override  <= 1'b0;
      ta_enable      <= 1'b1;
      ratio          <= 5'd16;
      band_manual    <= 5'd16;
      ta_gain_manual <= 3'd3;
      icp_manual     <= 4'd8;
      gain_k         <= GAIN_K_DEFAULT;
    end else if (wr)
      case (addr)
        4'h0: {ta_enable, trim_override, band_override, auto_recal, enable} <= wdata[4:0];
        4'h1: ratio <= wdata < 8'd8 ? 5'd8 : wdata > 8'd16 ? 5'd16 : wdata[4:0];
        4'h2: band_manual <= wdata[4:0];
        4'h3: ta_gain_manual <= wdata[2:0];
        4'h4: icp_manual <= wdata[3:0];
        4'h5: gain_k[7:0] <= wdata;
        4'h6: gain_k[9:8] <= wdata[1:0];
        default: ;
      endcase

  assign lol_clear = wr && addr == 4'h7 && wdata[1];

  // Counter in the cnt_ck domain
  logic [9:0]  counter;
  logic [12:0] count_now;

  // cnt_ck stops while the gate is low, so the clear must be asynchronous. The ref domain reads
  // the counter only while it holds, so paths from it into ref_clk registers are false paths.
  always_ff @(posedge cnt_ck or posedge cnt_clr)
    if (cnt_clr)
      counter <= '0;
    else
      counter <= counter + 1'b1;

  assign count_now = {counter, cnt_lsb};

  // Targets and errors
  logic [12:0]        target_band;
  logic [12:0]        band_error;
  logic signed [14:0] track_error;
  logic               in_window, out_of_lock;

  assign target_band = {4'b0000, ratio, 4'b0000};
  assign band_error  = count_now >= target_band ? count_now - target_band : target_band - count_now;
  assign track_error = $signed({2'b00, count_now}) - $signed({4'b0000, ratio, 6'b000000});
  assign in_window   = track_error >= -15'sd1 && track_error <= 15'sd1;
  assign out_of_lock = track_error > 15'sd2 || track_error < -15'sd2;

  // Sequencer state
  state_t      state, next_state;
  gate_t       gate, next_gate;
  logic [7:0]  gate_timer, next_gate_timer;
  logic [8:0]  timer;
  logic [7:0]  settle_cycles, window_cycles;
  logic        read_done, zero_count;

  logic [4:0]  band_cal, best_band;
  logic [12:0] best_error;
  logic [2:0]  bit_position;
  logic        neighbour_step, search_keep, search_last, nearer;
  logic [4:0]  search_code;

  logic [1:0]  level;
  logic [12:0] count_low, count_mid, count_high, count_last;
  logic [2:0]  ta_gain_cal;
  logic [3:0]  icp_cal;
  logic        window_good, acquiring;
  logic        dead_retry_used, lock_retry_used;
  logic [2:0]  fail_cause, next_cause;
  logic        pfd_hold;

  logic        trim_start, trim_done, trim_fail_reach, trim_fail_slope, trim_fail_table;
  logic        trim_failed;
  logic [1:0]  trim_preset;
  logic [2:0]  trim_ta_gain;
  logic [3:0]  trim_icp;

  function automatic logic counting(input state_t value);
    counting = value == BAND || value == KVCO || value == TRACK;
  endfunction

  function automatic logic loop_closed(input state_t value);
    loop_closed = value == RELEASE || value == TRACK;
  endfunction

  always_comb
    case (state)
      KVCO: begin
        settle_cycles = 8'd8;
        window_cycles = 8'd128;
      end
      TRACK: begin
        settle_cycles = 8'd4;
        window_cycles = 8'd64;
      end
      default: begin
        settle_cycles = 8'd4;
        window_cycles = 8'd16;
      end
    endcase

  assign read_done  = gate == GATE_READ && gate_timer == 8'(READ_CYCLES - 1);
  assign zero_count = count_now == 13'd0;

  // Band search step
  assign search_keep = count_now >= target_band;
  assign search_code = search_keep ? band_cal : band_cal & ~(5'd1 << bit_position);
  assign search_last = neighbour_step || (bit_position == 3'd0 && search_keep && band_cal == 5'd31);
  assign nearer      = band_error < best_error;

  assign trim_failed = trim_fail_reach || trim_fail_slope || (trim_fail_table && !trim_override);

  // Next state
  always_comb begin
    next_state = state;
    next_cause = fail_cause;

    case (state)
      OFF:
        if (enable)
          next_state = POWERUP;

      POWERUP:
        if (timer == 9'(POWERUP_CYCLES - 1))
          if (band_override)
            next_state = KVCO;
          else
            next_state = BAND;

      BAND, KVCO:
        if (read_done && zero_count) begin
          if (dead_retry_used)
            next_state = FAIL;
          else
            next_state = POWERUP;
          next_cause = CAUSE_DEAD;
        end else if (read_done && state == BAND && search_last)
          next_state = KVCO;
        else if (read_done && state == KVCO && level == VHI)
          next_state = TRIM;

      TRIM:
        if (trim_done) begin
          if (trim_failed)
            next_state = FAIL;
          else
            next_state = RELEASE;
          next_cause = trim_fail_reach ? CAUSE_REACH : trim_fail_slope ? CAUSE_SLOPE
                     : trim_failed ? CAUSE_TABLE : CAUSE_NONE;
        end

      RELEASE:
        next_state = TRACK;

      TRACK:
        if (read_done && locked && out_of_lock && auto_recal)
          next_state = BAND;
        else if (acquiring && !(read_done && in_window && window_good)
                 && timer == 9'(LOCK_TIMEOUT - 1)) begin
          if (lock_retry_used)
            next_state = FAIL;
          else
            next_state = BAND;
          next_cause = CAUSE_LOCK;
        end

      default: ;
    endcase

    if (!enable)
      next_state = OFF;
  end

  // Count gate
  always_comb begin
    next_gate       = gate;
    next_gate_timer = gate_timer + 1'b1;

    if (next_state != state || !counting(state)) begin
      if (counting(next_state))
        next_gate = GATE_SETTLE;
      else
        next_gate = GATE_IDLE;
      next_gate_timer = '0;
    end else
      case (gate)
        GATE_SETTLE:
          if (gate_timer == settle_cycles - 1'b1) begin
            next_gate       = GATE_OPEN;
            next_gate_timer = '0;
          end
        GATE_OPEN:
          if (gate_timer == window_cycles - 1'b1) begin
            next_gate       = GATE_READ;
            next_gate_timer = '0;
          end
        GATE_READ:
          if (read_done) begin
            next_gate       = GATE_SETTLE;
            next_gate_timer = '0;
          end
        default: begin
          next_gate       = GATE_SETTLE;
          next_gate_timer = '0;
        end
      endcase
  end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state      <= OFF;
      gate       <= GATE_IDLE;
      gate_timer <= '0;
      timer      <= '0;
      cnt_en     <= 1'b0;
      cnt_clr    <= 1'b1;
    end else begin
      state      <= next_state;
      gate       <= next_gate;
      gate_timer <= next_gate_timer;
      timer      <= next_state != state && next_state != TRACK ? '0 : timer + 1'b1;
      cnt_en     <= next_gate == GATE_OPEN;

      // The clear follows the read by one cycle so that it never races the capture
      cnt_clr    <= gate == GATE_IDLE || (gate == GATE_SETTLE && gate_timer == 8'd0);
    end

  // Analog controls and status
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      pd         <= 1'b1;
      ldo_en     <= 1'b0;
      kick       <= 1'b1;
      pre_en     <= 1'b0;
      pre_sel    <= VMID;
      div_rst    <= 1'b1;
      pfd_hold   <= 1'b1;
      cal_done   <= 1'b0;
      cal_fail   <= 1'b0;
      fail_cause <= CAUSE_NONE;
      trim_start <= 1'b0;
    end else begin
      pd         <= next_state == OFF;
      ldo_en     <= next_state != OFF;
      kick       <= next_state == OFF || next_state == POWERUP;
      pre_en     <= !(next_state == OFF || loop_closed(next_state));
      div_rst    <= !loop_closed(next_state);
      pfd_hold   <= !loop_closed(next_state);
      cal_done   <= loop_closed(next_state);
      cal_fail   <= next_state == FAIL;
      if (next_state == FAIL && state != FAIL)
        fail_cause <= next_cause;
      else if (state == OFF)
        fail_cause <= CAUSE_NONE;
      trim_start <= next_state == TRIM && state != TRIM;

      case (next_state)
        KVCO:
          pre_sel <= state != KVCO ? VLO : read_done ? level + 1'b1 : level;
        TRIM:
          pre_sel <= state == TRIM ? trim_preset : pre_sel;
        RELEASE, TRACK:
          pre_sel <= pre_sel;
        default:
          pre_sel <= VMID;
      endcase
    end

  // The detector reset is released on the falling edge after RELEASE, away from rising edges
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n)
      pfd_rst <= 1'b1;
    else
      pfd_rst <= pfd_hold;

  // Band search and counts
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      band_cal        <= 5'd16;
      best_band       <= 5'd16;
      best_error      <= '1;
      bit_position    <= 3'd4;
      neighbour_step  <= 1'b0;
      level           <= VLO;
      count_low       <= '0;
      count_mid       <= '0;
      count_high      <= '0;
      count_last      <= '0;
      ta_gain_cal     <= 3'd3;
      icp_cal         <= 4'd8;
      dead_retry_used <= 1'b0;
      lock_retry_used <= 1'b0;
    end else begin
      if (read_done)
        count_last <= count_now;

      if (state == OFF) begin
        dead_retry_used <= 1'b0;
        lock_retry_used <= 1'b0;
      end else if (next_state == POWERUP && state != POWERUP)
        dead_retry_used <= 1'b1;

      if (next_state == BAND && state != BAND) begin
        band_cal       <= 5'd16;
        best_error     <= '1;
        bit_position   <= 3'd4;
        neighbour_step <= 1'b0;
        if (state == TRACK && acquiring)
          lock_retry_used <= 1'b1;
      end else if (state == BAND && read_done && !zero_count) begin
        if (nearer) begin
          best_band  <= band_cal;
          best_error <= band_error;
        end
        if (search_last)
          band_cal <= nearer ? band_cal : best_band;
        else if (neighbour_step == 1'b0 && bit_position != 3'd0) begin
          band_cal     <= search_code | (5'd1 << (bit_position - 1'b1));
          bit_position <= bit_position - 1'b1;
        end else begin
          band_cal       <= search_keep ? band_cal + 1'b1 : band_cal - 1'b1;
          neighbour_step <= 1'b1;
        end
      end

      if (next_state == KVCO && state != KVCO)
        level <= VLO;
      else if (state == KVCO && read_done && !zero_count) begin
        case (level)
          VLO:     count_low  <= count_now;
          VMID:    count_mid  <= count_now;
          default: count_high <= count_now;
        endcase
        level <= level + 1'b1;
      end

      if (state == TRIM && trim_done && !trim_failed) begin
        ta_gain_cal <= trim_ta_gain;
        icp_cal     <= trim_icp;
      end

      if (locked)
        lock_retry_used <= 1'b0;
    end

  // Lock detection
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      locked      <= 1'b0;
      lol         <= 1'b0;
      window_good <= 1'b0;
      acquiring   <= 1'b0;
    end else begin
      if (next_state != TRACK) begin
        locked      <= 1'b0;
        window_good <= 1'b0;
      end else if (read_done) begin
        window_good <= in_window;
        if (locked && out_of_lock)
          locked <= 1'b0;
        else if (!locked && in_window && window_good)
          locked <= 1'b1;
      end

      if (state == TRACK && read_done && locked && out_of_lock)
        lol <= 1'b1;
      else if (next_state == OFF || lol_clear || (state == TRACK && read_done && !locked
                                                   && in_window && window_good))
        lol <= 1'b0;

      if (next_state == RELEASE)
        acquiring <= 1'b1;
      else if (locked || next_state != TRACK)
        acquiring <= 1'b0;
    end

  // Trim. The lock point is placed on the count segment on the target's side, and the gain there
  // is the two segment slopes interpolated linearly, which is the slope of the parabola through
  // the three counts. One division gives the wanted A * icp = K * N / gain in units of 1/16, and a
  // scan over the eight TA codes picks the code and pump current nearest it, codes 2 to 5 first.
  // Every step holds one multiplier or one adder of at most 24 bits, to meet 20 ns at ss.
  localparam int QUOTIENT_BITS = 12;
  localparam int SLOPE_LIMIT   = 1024;

  typedef enum logic [2:0] {TRIM_IDLE, TRIM_FORM, TRIM_SCALE, TRIM_DIVIDE, TRIM_SCAN} trim_phase_t;

  // TA gain 3 * 1.213^code in units of 1/64, and 2^20 over it
  function automatic logic [9:0] gain_q6(input logic [2:0] code);
    case (code)
      3'd0: gain_q6 = 10'd192;
      3'd1: gain_q6 = 10'd233;
      3'd2: gain_q6 = 10'd283;
      3'd3: gain_q6 = 10'd343;
      3'd4: gain_q6 = 10'd416;
      3'd5: gain_q6 = 10'd504;
      3'd6: gain_q6 = 10'd612;
      default: gain_q6 = 10'd742;
    endcase
  endfunction

  function automatic logic [12:0] inverse_q20(input logic [2:0] code);
    case (code)
      3'd0: inverse_q20 = 13'd5461;
      3'd1: inverse_q20 = 13'd4500;
      3'd2: inverse_q20 = 13'd3705;
      3'd3: inverse_q20 = 13'd3057;
      3'd4: inverse_q20 = 13'd2521;
      3'd5: inverse_q20 = 13'd2081;
      3'd6: inverse_q20 = 13'd1713;
      default: inverse_q20 = 13'd1413;
    endcase
  endfunction

  // Targets and preset nearest the target
  logic signed [14:0] fit_low, fit_mid, fit_high, fit_target;
  logic [14:0]        distance_low, distance_mid, distance_high;

  assign fit_low    = $signed({2'b00, count_low});
  assign fit_mid    = $signed({2'b00, count_mid});
  assign fit_high   = $signed({2'b00, count_high});
  assign fit_target = $signed({3'b000, ratio, 7'b0000000});

  assign distance_low  = 15'(fit_low > fit_target ? fit_low - fit_target : fit_target - fit_low);
  assign distance_mid  = 15'(fit_mid > fit_target ? fit_mid - fit_target : fit_target - fit_mid);
  assign distance_high = 15'(fit_high > fit_target ? fit_high - fit_target : fit_target - fit_high);

  always_comb
    if (distance_low <= distance_mid && distance_low <= distance_high)
      trim_preset = 2'd0;
    else if (distance_mid <= distance_high)
      trim_preset = 2'd1;
    else
      trim_preset = 2'd2;

  // Fit terms, taken with the count at vhi
  logic signed [14:0] count_high_now, slope_sum;
  logic signed [10:0] slope_bend, offset;
  logic [9:0]         slope_side;
  logic               high_capture;
  logic [14:0]        gain_ratio;

  assign count_high_now = $signed({2'b00, count_now});
  assign high_capture   = state == KVCO && read_done && level == VHI && !zero_count;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      slope_sum  <= '0;
      slope_bend <= '0;
      slope_side <= '0;
      offset     <= '0;
      gain_ratio <= '0;
    end else begin
      gain_ratio <= gain_k * ratio;
      if (high_capture) begin
        slope_sum  <= count_high_now - fit_low;
        slope_bend <= 11'(count_high_now - fit_mid - fit_mid + fit_low);
        slope_side <= 10'(fit_target < fit_mid ? fit_mid - fit_low : count_high_now - fit_mid);
        offset     <= 11'(fit_target - fit_mid);
      end
    end

  // Products, denominator and division
  trim_phase_t              trim_phase;
  logic [3:0]               trim_step;
  logic [19:0]              product_sum;
  logic signed [21:0]       product_bend;
  logic [24:0]              product_gain;
  logic signed [23:0]       denominator;
  logic [29:0]              numerator;
  logic [16:0]              divisor;
  logic [18:0]              divisor_triple;
  logic [16:0]              remainder;
  logic [11:0]              dividend_low;
  logic [18:0]              partial;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic                     scale_down;
  logic [16:0]              divisor_scaled;
  logic [29:0]              numerator_scaled;

  assign scale_down       = denominator >= 24'sd131072;
  assign divisor_scaled   = scale_down ? 17'(denominator >>> 5) : 17'(denominator);
  assign numerator_scaled = scale_down ? numerator >> 5 : numerator;
  assign partial          = {remainder, dividend_low[11:10]};

  // Code scan in four stages
  logic [3:0]  scan_step;
  logic [2:0]  scan_code, estimate_code, product_code, error_code;
  logic [6:0]  estimate, product_estimate, error_estimate;
  logic [13:0] wanted;
  logic [16:0] product;
  logic [9:0]  product_gain_code;
  logic signed [18:0] error_below, error_above;
  logic [17:0] below, above, error_pick;
  logic [7:0]  icp_pick;
  logic        pick_above, pick_valid, preferred;

  assign wanted     = {quotient, 2'b00};
  assign below      = error_below[18] ? '0 : 18'(error_below);
  assign above      = error_above[18] ? '0 : 18'(error_above);
  assign pick_above = above < below;
  assign error_pick = pick_above ? above : below;
  assign icp_pick   = pick_above ? {1'b0, error_estimate} + 8'd1 : {1'b0, error_estimate};
  assign pick_valid = icp_pick >= 8'd1 && icp_pick <= 8'd15;
  assign preferred  = error_code >= 3'd2 && error_code <= 3'd5;

  // Best choices, this code included
  logic        choice_valid, choice_preferred_valid;
  logic [17:0] choice_error, choice_preferred_error;
  logic [2:0]  choice_code, choice_preferred_code;
  logic [3:0]  choice_icp, choice_preferred_icp;

  logic        take_any, take_preferred, below_any, above_any, below_preferred, above_preferred;
  logic        any_valid_next, preferred_valid_next;
  logic [2:0]  any_code_next, preferred_code_next;
  logic [3:0]  any_icp_next, preferred_icp_next;

  // Both errors are compared with the best at once, which keeps one comparator deep
  assign below_any       = below < choice_error;
  assign above_any       = above < choice_error;
  assign below_preferred = below < choice_preferred_error;
  assign above_preferred = above < choice_preferred_error;

  assign take_any       = pick_valid && (!choice_valid || (pick_above ? above_any : below_any));
  assign take_preferred = pick_valid && preferred
                          && (!choice_preferred_valid
                              || (pick_above ? above_preferred : below_preferred));

  assign any_valid_next       = choice_valid || take_any;
  assign any_code_next        = take_any ? error_code : choice_code;
  assign any_icp_next         = take_any ? icp_pick[3:0] : choice_icp;
  assign preferred_valid_next = choice_preferred_valid || take_preferred;
  assign preferred_code_next  = take_preferred ? error_code : choice_preferred_code;
  assign preferred_icp_next   = take_preferred ? icp_pick[3:0] : choice_preferred_icp;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      trim_phase             <= TRIM_IDLE;
      trim_step              <= '0;
      product_sum            <= '0;
      product_bend           <= '0;
      product_gain           <= '0;
      denominator            <= '0;
      numerator              <= '0;
      divisor                <= '0;
      divisor_triple         <= '0;
      remainder              <= '0;
      dividend_low           <= '0;
      quotient               <= '0;
      scan_step              <= '0;
      scan_code              <= '0;
      estimate               <= '0;
      estimate_code          <= '0;
      product_code           <= '0;
      product_estimate       <= '0;
      product                <= '0;
      product_gain_code      <= '0;
      error_code             <= '0;
      error_estimate         <= '0;
      error_below            <= '0;
      error_above            <= '0;
      choice_valid           <= 1'b0;
      choice_error           <= '0;
      choice_code            <= '0;
      choice_icp             <= '0;
      choice_preferred_valid <= 1'b0;
      choice_preferred_error <= '0;
      choice_preferred_code  <= '0;
      choice_preferred_icp   <= '0;
      trim_done              <= 1'b0;
      trim_fail_reach        <= 1'b0;
      trim_fail_slope        <= 1'b0;
      trim_fail_table        <= 1'b0;
      trim_ta_gain           <= 3'd3;
      trim_icp               <= 4'd8;
    end else begin
      trim_done <= 1'b0;

      case (trim_phase)
        TRIM_IDLE:
          if (trim_start) begin
            product_sum     <= slope_sum[9:0] * slope_side;
            product_bend    <= slope_bend * offset;
            product_gain    <= gain_ratio * slope_side;
            trim_fail_reach <= fit_target < fit_low || fit_target > fit_high;
            trim_fail_slope <= fit_mid <= fit_low || fit_high <= fit_mid
                               || slope_sum >= 15'(SLOPE_LIMIT);
            trim_phase      <= TRIM_FORM;
          end

        TRIM_FORM: begin
          denominator <= $signed({4'b0000, product_sum}) + 24'(product_bend) * 24'sd2;
          numerator   <= {product_gain, 5'b00000};
          trim_phase  <= TRIM_SCALE;
        end

        // A large denominator and the numerator drop five bits, so the divider stays 19 bits wide
        TRIM_SCALE: begin
          if (denominator <= 0)
            trim_fail_slope <= 1'b1;
          trim_fail_table        <= (numerator_scaled >> QUOTIENT_BITS) >= 30'(divisor_scaled);
          divisor                <= divisor_scaled;
          divisor_triple         <= 19'(divisor_scaled) * 19'd3;
          remainder              <= 17'(numerator_scaled >> QUOTIENT_BITS);
          dividend_low           <= numerator_scaled[11:0];
          quotient               <= '0;
          trim_step              <= 4'(QUOTIENT_BITS / 2 - 1);
          trim_phase             <= TRIM_DIVIDE;
        end

        // Two quotient bits a step
        TRIM_DIVIDE: begin
          if (partial >= divisor_triple) begin
            remainder <= 17'(partial - divisor_triple);
            quotient  <= {quotient[QUOTIENT_BITS-3:0], 2'd3};
          end else if (partial >= 19'({divisor, 1'b0})) begin
            remainder <= 17'(partial - 19'({divisor, 1'b0}));
            quotient  <= {quotient[QUOTIENT_BITS-3:0], 2'd2};
          end else if (partial >= 19'(divisor)) begin
            remainder <= 17'(partial - 19'(divisor));
            quotient  <= {quotient[QUOTIENT_BITS-3:0], 2'd1};
          end else begin
            remainder <= 17'(partial);
            quotient  <= {quotient[QUOTIENT_BITS-3:0], 2'd0};
          end
          dividend_low <= {dividend_low[9:0], 2'b00};
          trim_step    <= trim_step - 1'b1;
          if (trim_step == 0) begin
            trim_phase             <= TRIM_SCAN;
            scan_step              <= '0;
            scan_code              <= '0;
            choice_valid           <= 1'b0;
            choice_preferred_valid <= 1'b0;
          end
        end

        TRIM_SCAN: begin
          estimate          <= 7'((25'(quotient) * 25'(inverse_q20(scan_code))) >> 18);
          estimate_code     <= scan_code;
          product           <= gain_q6(estimate_code) * estimate;
          product_gain_code <= gain_q6(estimate_code);
          product_estimate  <= estimate;
          product_code      <= estimate_code;
          error_below       <= $signed({5'b00000, wanted}) - $signed({2'b00, product});
          error_above       <= $signed({2'b00, product})
                               + $signed({9'b000000000, product_gain_code})
                               - $signed({5'b00000, wanted});
          error_estimate    <= product_estimate;
          error_code        <= product_code;
          scan_code         <= scan_code + 1'b1;
          scan_step         <= scan_step + 1'b1;

          if (scan_step >= 4'd3) begin
            choice_valid           <= any_valid_next;
            choice_code            <= any_code_next;
            choice_icp             <= any_icp_next;
            choice_preferred_valid <= preferred_valid_next;
            choice_preferred_code  <= preferred_code_next;
            choice_preferred_icp   <= preferred_icp_next;
            if (take_any)
              choice_error <= error_pick;
            if (take_preferred)
              choice_preferred_error <= error_pick;
          end

          if (scan_step == 4'd10) begin
            trim_phase <= TRIM_IDLE;
            trim_done  <= 1'b1;
            if (preferred_valid_next) begin
              trim_ta_gain <= preferred_code_next;
              trim_icp     <= preferred_icp_next;
            end else if (any_valid_next) begin
              trim_ta_gain <= any_code_next;
              trim_icp     <= any_icp_next;
            end else
              trim_fail_table <= 1'b1;
          end
        end

        default: trim_phase <= TRIM_IDLE;
      endcase
    end

  // Outputs
  assign band    = band_override ? band_manual : band_cal;
  assign ta_gain = trim_override ? ta_gain_manual : ta_gain_cal;
  assign icp     = trim_override ? icp_manual : icp_cal;
  assign ta_en   = ta_enable;
  assign ndiv    = ratio;

  // Read data, combinational from the registers
  always_comb
    case (addr)
      4'h0: rdata = {3'b000, ta_enable, trim_override, band_override, auto_recal, enable};
      4'h1: rdata = {3'b000, ratio};
      4'h2: rdata = {3'b000, band};
      4'h3: rdata = {5'b00000, ta_gain};
      4'h4: rdata = {4'b0000, icp};
      4'h5: rdata = 8'(gain_k);
      4'h6: rdata = 8'(gain_k >> 8);
      4'h7: rdata = {1'b0, fail_cause, cal_fail, cal_done, lol, locked};
      4'h8: rdata = 8'(count_low);
      4'h9: rdata = 8'(count_low >> 8);
      4'hA: rdata = 8'(count_mid);
      4'hB: rdata = 8'(count_mid >> 8);
      4'hC: rdata = 8'(count_high);
      4'hD: rdata = 8'(count_high >> 8);
      4'hE: rdata = 8'(count_last);
      default: rdata = 8'(count_last >> 8);
    endcase

endmodule
