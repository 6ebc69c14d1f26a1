// =============================================================================
// transfer.hpp    PFD and pump charge against phase
// =============================================================================

#pragma once

#include "measure.hpp"

#include <vector>

namespace bobriq {

struct TransferPoint {
    double phase_s;     // DIV - REF at the PFD inputs
    double charge_c;    // into the filter over the cycle
};

struct TransferWaves {
    const Samples* time;
    const Samples* ref;
    const Samples* div;
    const Samples* current;    // positive into the filter
    const Samples* up;
    const Samples* down;
};

struct Transfer {
    std::vector<TransferPoint> points;    // phase ascending
    double offset_c = 0.0;                // line at zero phase
    double gain_a = 0.0;                  // slope of the line
    double span_s = 0.0;                  // largest |phase| under the line
    double deadzone_s = 0.0;
    double gain_min = 0.0;                // least local slope under the line, over gain_a
    double reset_s = 0.0;                 // UP and DN both high, cycle nearest zero phase
    int    fitted = 0;
};

// Each cycle's charge is integrated from period/8 before its REF edge to
// 7/8 of a period after it. The first skip REF edges are settling cycles, and
// exactly cycles more must follow. The line is a least-squares fit to the
// points within fit_s of zero phase.
Transfer pfd_transfer(const TransferWaves& waves, double level, double period, int skip, int cycles, double fit_s);

}  // namespace bobriq
