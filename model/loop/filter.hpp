// =============================================================================
// filter.hpp    Third-order loop filter, exact between edges
// =============================================================================

#pragma once

#include "characterisation.hpp"
#include "matrix.hpp"

#include <array>

namespace bobriq {

struct FilterValues {
    double c1_f, r2_ohm, c2_f, r3_ohm, c3_f;
};

FilterValues filter_values(const Characterisation& c);

// Nodes: 0 pump node (C1), 1 the C2 node behind R2, 2 vctrl (C3 and the
// ring's load).
using FilterState = Vector<3>;

struct FilterDrive {
    double                current_a  = 0.0;   // pump into node 0
    double                varactor_f = 0.0;   // ring load added to C3
    bool                  preset     = false;
    double                preset_v   = 0.0;
    std::array<double, 3> preset_tau_s{};     // each node's, from the preset transient
};

// dv/dt = a v + b
void filter_system(const FilterValues& f, const FilterDrive& drive, Matrix<3>& a, Vector<3>& b);

// Exact step under a constant drive.
FilterState filter_step(const FilterValues& f, const FilterState& v, const FilterDrive& drive, double dt);

double filter_charge(const FilterValues& f, const FilterState& v, double varactor_f);

}  // namespace bobriq
