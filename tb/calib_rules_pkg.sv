// =============================================================================
// calib_rules_pkg.sv    Calibration rules as written, for the testbenches
// =============================================================================

package calib_rules_pkg;

  import bobriq_pkg::*;

  // round(a / b) for a >= 0 and b > 0, halves up
  function automatic longint round_ratio(input longint a, input longint b);
    return (2 * a + b) / (2 * b);
  endfunction

  // clamp(round(TRIM_NUMERATOR N / (TRIM_DENOMINATOR d)) - PUMP_BASE, 0, 15)
  function automatic int trim_rule(input int difference, input int ratio);
    longint code;
    if (difference == 0) return TRIM_MAX;
    code = round_ratio(longint'(TRIM_NUMERATOR) * ratio, longint'(TRIM_DENOMINATOR) * difference) - PUMP_BASE;
    return code < 0 ? 0 : code > TRIM_MAX ? TRIM_MAX : int'(code);
  endfunction

  // clamp(PRESET_MID + round(PRESET_GAIN e / d)), halves away from zero
  function automatic int preset_rule(input int error, input int difference);
    longint size, code;
    if (error == 0) return PRESET_MID;
    size = error < 0 ? -error : error;
    if (difference == 0)
      return error < 0 ? PRESET_MIN : PRESET_MAX;
    size = round_ratio(PRESET_GAIN * size, difference);
    code = error < 0 ? PRESET_MID - size : PRESET_MID + size;
    return code < PRESET_MIN ? PRESET_MIN : code > PRESET_MAX ? PRESET_MAX : int'(code);
  endfunction

  // e = 2T - low - high at ratio N
  function automatic int line_error(input int ratio, input int point_sum);
    return 2 * ratio * POINT_WINDOW / TAP_DIVIDE - point_sum;
  endfunction

endpackage
