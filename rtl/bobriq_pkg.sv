// =============================================================================
// bobriq_pkg.sv    Constants of the calibration rules
// =============================================================================
// The model's build turns every localparam line below into a C++ constant, so
// each must stay one line of integers, names and + - * / ( ).

package bobriq_pkg;

  // ---- counts --------------------------------------------------------------------
  localparam int REFERENCE_HZ = 250000000;
  localparam int TAP_DIVIDE   = 8;                 // clk_tap is fvco / 8
  localparam int POINT_WINDOW = 128;               // reference cycles of a two-point count

  // ---- pump trim -----------------------------------------------------------------
  // TARGET_GAIN (Icp Kvco / N in A Hz / V) and PUMP_UNIT_NA (the pump's unit
  // in nA) are the two values to retune. Icp / unit = TRIM_NUMERATOR N /
  // (TRIM_DENOMINATOR d), because the count points lie 0.35 V apart and one
  // count is 15.625 MHz, and 0.35 V / 15.625 MHz is 112 / 5 per nA.
  localparam int TARGET_GAIN      = 13500;
  localparam int PUMP_UNIT_NA     = 5660;
  localparam int PUMP_BASE        = 13;            // Icp = unit (PUMP_BASE + trim)
  localparam int TRIM_MAX         = 15;
  localparam int TRIM_NUMERATOR   = 112 * TARGET_GAIN;
  localparam int TRIM_DENOMINATOR = 5 * PUMP_UNIT_NA;
  localparam int MIN_DIFFERENCE   = 6;
  localparam int RATIO_MIN        = 16;
  localparam int RATIO_MAX        = 20;

  // ---- preset codes, in 64ths of vdd ---------------------------------------------
  localparam int PRESET_STEPS  = 64;              // codes a vdd, the filter's 6-bit DAC
  localparam int PRESET_LOW    = 16;
  localparam int PRESET_MID    = 32;
  localparam int PRESET_HIGH   = 48;
  localparam int PRESET_MIN    = 14;
  localparam int PRESET_MAX    = 50;
  localparam int PRESET_CYCLES = 12;
  localparam int PRESET_GAIN   = (PRESET_HIGH - PRESET_LOW) / 2;    // code = MID + GAIN e / d

  // ---- line against the control window -------------------------------------------
  // With e = 2T - low - high, the line meets the target at 0.5 + e / (4 d) of
  // vdd. The window (0.15 V from each rail) is |e| <= 8 d / 7, its middle half
  // |e| <= 4 d / 7. LINE_MARGIN is one count of a 40-cycle count, as 14 * 3.2.
  localparam int LINE_ERROR_WEIGHT  = 7;
  localparam int WINDOW_SPAN_WEIGHT = 8;
  localparam int MIDDLE_SPAN_WEIGHT = 4;
  localparam int LINE_MARGIN        = 45;

  // ---- trim limit ----------------------------------------------------------------
  // round(x) >= k holds exactly when (2k - 1) d <= trim_limit(N).
  function automatic int trim_limit(input int ratio);
    return (2 * TRIM_NUMERATOR * ratio) / TRIM_DENOMINATOR;
  endfunction

endpackage
