// =============================================================================
// steps.hpp    Step responses from DIV-REF errors cycle by cycle
// =============================================================================

#pragma once

#include "measure.hpp"

#include <map>
#include <string>

namespace bobriq {

// DIV-REF error by reference cycle (ps)
using CycleErrors = std::map<int, double>;

// ---- traces ------------------------------------------------------------------

// Each REF edge paired with the nearest DIV edge within half a period, in
// seconds. A REF edge without one, or a DIV edge taken twice, fails.
CycleErrors pair_edges(const Samples& ref_edges, const Samples& div_edges, double period);

// "k error_ps" lines, with # comments and blank lines allowed. Cycles must rise
// by one from line to line.
CycleErrors read_cycle_errors(const std::string& path);

// a - b on every cycle of a, each of which b must hold
CycleErrors subtract(const CycleErrors& a, const CycleErrors& b);

// ---- settled value -----------------------------------------------------------

struct SettledValue {
    double mean   = 0.0;    // last block
    double change = 0.0;    // last block less the one before
    bool   settled = false;
};

// Means of the last two blocks of block cycles from cycle first on.
SettledValue settled_value(const CycleErrors& errors, int first, int block, double tolerance);

// ---- settling ----------------------------------------------------------------

struct Settling {
    double start = 0.0;         // error on the step's first edge
    double peak  = 0.0;         // largest distance from start
    double band  = 0.0;         // share of the peak
    double final_value = 0.0;
    double settle_cycles = 0.0; // from the first edge to the last entry into the band
};

// Cycles from first on. The error enters the band around the final value for
// the last time between two samples, and the time is interpolated linearly
// there. An error still outside the band on the last cycle fails.
Settling settling(const CycleErrors& errors, int first, double final_value, double share);

// ---- correction after a reference step ----------------------------------------

struct Correction {
    double worst_pct = 0.0;    // largest difference, share of the fitted peak
    int    worst_cycle = 0;    // 1 on the step's first edge
    double peak = 0.0;         // fitted
    int    cycles = 0;
    std::map<int, std::pair<double, double>> table;    // cycle from 1: whole, fitted
};

// The correction of cycle k is the error less its value on the edge before the
// step, plus the step, so both traces start near 0 and head for step_ps.
Correction correction(const CycleErrors& whole, const CycleErrors& fitted, int first, double step_ps);

// The same with the fitted loop's step on cycle fitted_first, compared cycle
// by cycle from each side's own step.
Correction correction(const CycleErrors& whole, const CycleErrors& fitted, int first, int fitted_first,
                      double step_ps);

}  // namespace bobriq
