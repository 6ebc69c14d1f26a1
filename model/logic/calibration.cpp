// =============================================================================
// calibration.cpp    Calibration rules of the logic, from its package
// =============================================================================

#include "calibration.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace bobriq {

using namespace package;

namespace {

// round(a / b) for a >= 0 and b > 0, halves up
long long round_ratio(long long a, long long b) { return (2 * a + b) / (2 * b); }

}  // namespace

long point_count(double vco_hz)
{
    if (!(vco_hz > 0.0) || !std::isfinite(vco_hz))
        throw std::invalid_argument("a count needs a positive, finite frequency");
    const double count_hz = static_cast<double>(TAP_DIVIDE) * REFERENCE_HZ / POINT_WINDOW;
    return static_cast<long>(std::floor(vco_hz / count_hz));
}

long line_error(int ratio, long point_sum)
{
    return 2L * ratio * POINT_WINDOW / TAP_DIVIDE - point_sum;
}

int trim_rule(long difference, int ratio)
{
    if (difference <= 0)
        return TRIM_MAX;
    long long pump = round_ratio(static_cast<long long>(TRIM_NUMERATOR) * ratio,
                                 static_cast<long long>(TRIM_DENOMINATOR) * difference);
    return static_cast<int>(std::clamp<long long>(pump - PUMP_BASE, 0, TRIM_MAX));
}

// A line with no slope puts the code at the clamp on the side of its error.
int preset_rule(long error, long difference)
{
    if (error == 0)
        return PRESET_MID;
    if (difference <= 0)
        return error < 0 ? PRESET_MIN : PRESET_MAX;
    long long step = round_ratio(static_cast<long long>(PRESET_GAIN) * std::labs(error), difference);
    long long code = error < 0 ? PRESET_MID - step : PRESET_MID + step;
    return static_cast<int>(std::clamp<long long>(code, PRESET_MIN, PRESET_MAX));
}

double preset_fraction(int code)
{
    return static_cast<double>(code) / PRESET_STEPS;
}

bool in_window(long error, long difference)
{
    return LINE_ERROR_WEIGHT * std::labs(error) + LINE_MARGIN <= WINDOW_SPAN_WEIGHT * difference;
}

bool keeps_band(long error, long difference)
{
    return LINE_ERROR_WEIGHT * std::labs(error) <= MIDDLE_SPAN_WEIGHT * difference;
}

CalibrationCodes calibration_codes(long count_low, long count_high, int ratio)
{
    CalibrationCodes codes{};
    codes.count_low = count_low;
    codes.count_high = count_high;
    codes.difference = std::max(0L, count_high - count_low);
    codes.error = line_error(ratio, count_low + count_high);
    codes.trim = trim_rule(codes.difference, ratio);
    codes.preset_code = preset_rule(codes.error, codes.difference);
    codes.in_window = in_window(codes.error, codes.difference);
    codes.keeps_band = keeps_band(codes.error, codes.difference);
    return codes;
}

}  // namespace bobriq
