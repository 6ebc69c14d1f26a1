// =============================================================================
// measure.hpp    Clock figures from sampled waveforms
// =============================================================================

#pragma once

#include <vector>

namespace bobriq {

using Samples = std::vector<double>;

struct DivideResult {
    bool ok = false;
    int periods = 0;
    std::vector<int> counts;
};

struct EdgeErrorResult {
    double peak_to_peak = 0.0;
    double mean = 0.0;
    std::vector<double> errors;
};

struct RingPointResult {
    double frequency_hz = 0.0;
    double load_f = 0.0;
    int hold_cycles = 0;
    int ramp_cycles = 0;
};

struct RingPointWindow {
    double start = 0.0;     // first edge read
    double hold = 0.0;      // end of the hold, start of the ramp
    double settle = 0.0;    // edges read from hold + settle on
    double ramp = 0.0;      // ramp length
    double swing = 0.0;     // ramp height (V)
};

struct SpurResult {
    double spur_dbc = 0.0;
    double lower_dbc = 0.0;
    double upper_dbc = 0.0;
    double carrier_hz = 0.0;
    int carrier_bin = 0;
    int points = 0;
};

// ---- edges and interpolation -------------------------------------------------

Samples rising_edges(const Samples& time, const Samples& value, double level);
double interpolate(const Samples& time, const Samples& value, double at);

// ---- figures -----------------------------------------------------------------

double frequency(const Samples& edges, int skip);

DivideResult check_divide(const Samples& in_edges, const Samples& out_edges, int ratio, int skip);

EdgeErrorResult edge_error(const Samples& ref_edges, const Samples& div_edges, double period, int cycles,
                           double record_start, double record_stop);

SpurResult reference_spur(const Samples& time, const Samples& value, double level, double fref, int cycles);

RingPointResult ring_point(const Samples& time, const Samples& signal, const Samples& current, double level,
                           const RingPointWindow& window);

double mean_power(const Samples& time, const Samples& current, double vdd, double period, int cycles);

}  // namespace bobriq
