// =============================================================================
// linear_loop.hpp    Linear loop at a lock point
// =============================================================================

#pragma once

#include "filter.hpp"

#include <complex>
#include <limits>

namespace bobriq {

struct LinearLoop {
    double       icp_a;
    double       kvco_hz_per_v;
    int          ratio;
    FilterValues filter;          // c3_f holds the ring's load too
    double       delay_s;         // sampling delay, half a reference period
};

struct LoopFigures {
    double bandwidth_hz;          // open-loop unity gain
    double phase_margin_deg;
    double bandwidth_3db_hz;      // closed loop
    double peaking_db;
};

std::complex<double> filter_impedance(const FilterValues& f, double f_hz);   // pump current to vctrl
std::complex<double> open_loop(const LinearLoop& loop, double f_hz);
double               phase_margin_at(const LinearLoop& loop, double f_hz);
LoopFigures          analyse(const LinearLoop& loop);

// Smallest and largest of a set of figures, with the order in which each
// was added (the first of equal figures is kept).
struct Extremes {
    double min = std::numeric_limits<double>::infinity();
    double max = -std::numeric_limits<double>::infinity();
    long   min_index = -1;
    long   max_index = -1;
    long   count = 0;
    void add(double x)
    {
        if (x < min)
            min = x, min_index = count;
        if (x > max)
            max = x, max_index = count;
        ++count;
    }
};

}  // namespace bobriq
