// =============================================================================
// calibration.hpp    Calibration rules of the logic, from its package
// =============================================================================

#pragma once

#include "bobriq_constants.hpp"

namespace bobriq {

// 128-cycle count of clk_tap (fvco / 8) at the reference, floor(f * 128 / (8 * 250 MHz))
long point_count(double vco_hz);

// e = 2T - low - high with T = 16 N
long line_error(int ratio, long point_sum);

// clamp(round(Icp / unit) - PUMP_BASE, 0, TRIM_MAX), Icp aimed at TARGET_GAIN
int trim_rule(long difference, int ratio);

// clamp(PRESET_MID + round(PRESET_GAIN e / d), PRESET_MIN, PRESET_MAX)
int preset_rule(long error, long difference);

// share of vdd at which a preset code puts the filter
double preset_fraction(int code);

bool in_window(long error, long difference);     // 7 |e| + margin <= 8 d
bool keeps_band(long error, long difference);    // 7 |e| <= 4 d

struct CalibrationCodes {
    long count_low;
    long count_high;
    long difference;     // high - low, 0 when high is below low
    long error;
    int  trim;
    int  preset_code;
    bool in_window;
    bool keeps_band;
};

CalibrationCodes calibration_codes(long count_low, long count_high, int ratio);

}  // namespace bobriq
