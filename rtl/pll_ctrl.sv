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

  localparam logic [9:0] GAIN_K_DEFAULT = 10'd473;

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

  pll_ctrl_count #(.WIDTH(10)) count_unit (
    .cnt_ck  (cnt_ck),
    .cnt_clr (cnt_clr),
    .value   (counter)
  );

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

  // The detector reset is released on the falling edge after RELEASE, half a period from any rising edge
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

  // Trim
  pll_ctrl_trim trim_unit (
    .clk        (ref_clk),
    .rst_n      (reset_n),
    .start      (trim_start),
    .count_low  (count_low),
    .count_mid  (count_mid),
    .count_high (count_high),
    .ratio      (ratio),
    .gain_k     (gain_k),
    .preset     (trim_preset),
    .done       (trim_done),
    .fail_reach (trim_fail_reach),
    .fail_slope (trim_fail_slope),
    .fail_table (trim_fail_table),
    .ta_gain    (trim_ta_gain),
    .icp        (trim_icp)
  );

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
