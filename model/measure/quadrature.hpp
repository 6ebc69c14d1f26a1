// =============================================================================
// quadrature.hpp    Quadrant spacing of four clock phases
// =============================================================================

#pragma once

#include "measure.hpp"

#include <array>

namespace bobriq {

// Quadrants in order: i to q, q to ib, ib to qb, qb to the next i.
struct QuadratureResult {
    std::array<double, 4> error_deg{};
    double worst_deg = 0.0;
    int worst_quadrant = 0;
    double period = 0.0;
    int cycles = 0;
};

// Each cycle runs from one rising edge of i to the next, and every spacing is
// taken in degrees of its own cycle. The errors from 90 deg are averaged over
// the last cycles whole cycles that begin at or after start.
QuadratureResult quadrature(const std::array<Samples, 4>& edges, double start, int cycles);

}  // namespace bobriq
