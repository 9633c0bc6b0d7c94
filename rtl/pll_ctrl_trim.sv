`timescale 1ns/1ps

// Bandwidth trim from the counts at vlo, vmid and vhi. The lock point is placed on the segment on
// the target's side, and the gain there is the two segment slopes interpolated linearly (the slope
// of the parabola through the three counts). One division gives the wanted A * icp = K * N / gain,
// and a scan over the eight TA codes picks the code and pump current nearest it, codes 2 to 5 first.
module pll_ctrl_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [12:0] count_low,
  input  logic [12:0] count_mid,
  input  logic [12:0] count_high,
  input  logic [4:0]  ratio,
  input  logic [9:0]  gain_k,
  output logic [1:0]  preset,
  output logic        done,
  output logic        fail_reach,
  output logic        fail_slope,
  output logic        fail_table,
  output logic [2:0]  ta_gain,
  output logic [3:0]  icp
);

  localparam int QUOTIENT_BITS = 14;

  typedef enum logic [1:0] {IDLE, DIVIDE, SCAN} phase_t;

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

  // Gain fit
  logic signed [14:0] low, mid, high, target;
  logic signed [14:0] slope_low, slope_high, offset, slope_side;
  logic signed [33:0] denominator;
  logic        [35:0] numerator;

  assign low    = $signed({2'b00, count_low});
  assign mid    = $signed({2'b00, count_mid});
  assign high   = $signed({2'b00, count_high});
  assign target = $signed({3'b000, ratio, 7'b0000000});

  assign slope_low  = mid - low;
  assign slope_high = high - mid;
  assign offset     = target - mid;
  assign slope_side = offset[14] ? slope_low : slope_high;

  assign denominator = 34'(slope_low + slope_high) * 34'(slope_side)
                     + 34'(slope_high - slope_low) * 34'(offset) * 34'sd2;
  assign numerator   = {29'(gain_k) * 29'(ratio) * 29'(slope_side[13:0]), 7'b0000000};

  // Preset nearest the target
  logic [14:0] distance_low, distance_mid, distance_high;

  assign distance_low  = 15'(low > target ? low - target : target - low);
  assign distance_mid  = 15'(mid > target ? mid - target : target - mid);
  assign distance_high = 15'(high > target ? high - target : target - high);

  always_comb
    if (distance_low <= distance_mid && distance_low <= distance_high)
      preset = 2'd0;
    else if (distance_mid <= distance_high)
      preset = 2'd1;
    else
      preset = 2'd2;

  // Division and code scan
  phase_t                   phase;
  logic [3:0]               step;
  logic [47:0]              remainder, divisor;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [2:0]               code;

  logic [7:0]  icp_below, icp_above, icp_pick;
  logic [17:0] product_below, product_above;
  logic [18:0] error_below, error_above, error_pick;
  logic        pick_valid, preferred;

  assign icp_below     = 8'((27'(quotient) * 27'(inverse_q20(code))) >> 20);
  assign icp_above     = icp_below + 8'd1;
  assign product_below = gain_q6(code) * icp_below;
  assign product_above = gain_q6(code) * icp_above;

  assign error_below = product_below >= 18'(quotient) ? 19'(product_below - 18'(quotient))
                                                      : 19'(18'(quotient) - product_below);
  assign error_above = product_above >= 18'(quotient) ? 19'(product_above - 18'(quotient))
                                                      : 19'(18'(quotient) - product_above);

  assign icp_pick   = error_above < error_below ? icp_above : icp_below;
  assign error_pick = error_above < error_below ? error_above : error_below;
  assign pick_valid = icp_pick >= 8'd1 && icp_pick <= 8'd15;
  assign preferred  = code >= 3'd2 && code <= 3'd5;

  // Best choices, this code included
  logic        best_valid, best_preferred_valid;
  logic [18:0] best_error, best_preferred_error;
  logic [2:0]  best_code, best_preferred_code;
  logic [3:0]  best_icp, best_preferred_icp;

  logic        take_any, take_preferred;
  logic        any_valid_next, preferred_valid_next;
  logic [2:0]  any_code_next, preferred_code_next;
  logic [3:0]  any_icp_next, preferred_icp_next;

  assign take_any       = pick_valid && (!best_valid || error_pick < best_error);
  assign take_preferred = pick_valid && preferred
                          && (!best_preferred_valid || error_pick < best_preferred_error);

  assign any_valid_next       = best_valid || take_any;
  assign any_code_next        = take_any ? code : best_code;
  assign any_icp_next         = take_any ? icp_pick[3:0] : best_icp;
  assign preferred_valid_next = best_preferred_valid || take_preferred;
  assign preferred_code_next  = take_preferred ? code : best_preferred_code;
  assign preferred_icp_next   = take_preferred ? icp_pick[3:0] : best_preferred_icp;

  logic [47:0] divisor_top;
  logic        overflow;

  assign divisor_top = 48'(denominator[32:0]) << QUOTIENT_BITS;
  assign overflow    = 48'(numerator) >= divisor_top;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase                <= IDLE;
      step                 <= '0;
      remainder            <= '0;
      divisor              <= '0;
      quotient             <= '0;
      code                 <= '0;
      best_valid           <= 1'b0;
      best_error           <= '0;
      best_code            <= '0;
      best_icp             <= '0;
      best_preferred_valid <= 1'b0;
      best_preferred_error <= '0;
      best_preferred_code  <= '0;
      best_preferred_icp   <= '0;
      done                 <= 1'b0;
      fail_reach           <= 1'b0;
      fail_slope           <= 1'b0;
      fail_table           <= 1'b0;
      ta_gain              <= 3'd3;
      icp                  <= 4'd8;
    end else begin
      done <= 1'b0;

      case (phase)
        IDLE:
          if (start) begin
            phase                <= DIVIDE;
            step                 <= 4'(QUOTIENT_BITS - 1);
            remainder            <= 48'(numerator);
            divisor              <= divisor_top >> 1;
            quotient             <= '0;
            fail_reach           <= target < low || target > high;
            fail_slope           <= slope_low <= 0 || slope_high <= 0 || denominator <= 0;
            fail_table           <= overflow;
            best_valid           <= 1'b0;
            best_preferred_valid <= 1'b0;
          end

        DIVIDE: begin
          if (remainder >= divisor)
            remainder <= remainder - divisor;
          quotient <= {quotient[QUOTIENT_BITS-2:0], remainder >= divisor};
          divisor  <= divisor >> 1;
          step     <= step - 1'b1;
          if (step == 0) begin
            phase <= SCAN;
            code  <= '0;
          end
        end

        SCAN: begin
          best_valid           <= any_valid_next;
          best_code            <= any_code_next;
          best_icp             <= any_icp_next;
          best_preferred_valid <= preferred_valid_next;
          best_preferred_code  <= preferred_code_next;
          best_preferred_icp   <= preferred_icp_next;
          if (take_any)
            best_error <= error_pick;
          if (take_preferred)
            best_preferred_error <= error_pick;
          code <= code + 1'b1;

          if (code == 3'd7) begin
            phase <= IDLE;
            done  <= 1'b1;
            if (preferred_valid_next) begin
              ta_gain <= preferred_code_next;
              icp     <= preferred_icp_next;
            end else if (any_valid_next) begin
              ta_gain <= any_code_next;
              icp     <= any_icp_next;
            end else
              fail_table <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
