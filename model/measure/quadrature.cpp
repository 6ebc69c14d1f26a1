// =============================================================================
// quadrature.cpp    Quadrant spacing of four clock phases
// =============================================================================

#include "quadrature.hpp"

#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace bobriq {

namespace {

const char* const phase_names[4] = {"i", "q", "ib", "qb"};

}  // namespace

QuadratureResult quadrature(const std::array<Samples, 4>& edges, double start, int cycles)
{
    if (cycles < 4)
        throw MeasureError("at least four cycles are needed, got " + std::to_string(cycles));

    Samples first;
    for (double t : edges[0])
        if (t >= start)
            first.push_back(t);
    const int whole = static_cast<int>(first.size()) - 1;
    if (whole < cycles)
        throw MeasureError("too few whole cycles of i after the start: " + std::to_string(std::max(whole, 0)) +
                           " of " + std::to_string(cycles));

    QuadratureResult result;
    result.cycles = cycles;
    for (int k = whole - cycles; k < whole; ++k) {
        const double begin = first[static_cast<size_t>(k)];
        const double end = first[static_cast<size_t>(k) + 1];
        const double period = end - begin;

        // exactly one edge of q, ib and qb, in that order, inside the cycle
        std::array<double, 5> at{begin, 0.0, 0.0, 0.0, end};
        for (int p = 1; p < 4; ++p) {
            int inside = 0;
            for (double t : edges[static_cast<size_t>(p)])
                if (t > begin && t < end) {
                    at[static_cast<size_t>(p)] = t;
                    ++inside;
                }
            if (inside != 1)
                throw MeasureError(std::to_string(inside) + " rising edges of " + phase_names[p] +
                                   " in the cycle of i from " + std::to_string(begin * 1e9) + " ns");
        }
        for (int p = 0; p < 4; ++p) {
            const double spacing = at[static_cast<size_t>(p) + 1] - at[static_cast<size_t>(p)];
            if (!(spacing > 0.0))
                throw MeasureError(std::string("edge of ") + phase_names[(p + 1) % 4] + " comes before " +
                                   phase_names[p] + " in the cycle of i from " + std::to_string(begin * 1e9) +
                                   " ns");
            result.error_deg[static_cast<size_t>(p)] += (360.0 * spacing / period - 90.0) / cycles;
        }
        result.period += period / cycles;
    }

    for (int p = 0; p < 4; ++p)
        if (std::fabs(result.error_deg[static_cast<size_t>(p)]) > result.worst_deg) {
            result.worst_deg = std::fabs(result.error_deg[static_cast<size_t>(p)]);
            result.worst_quadrant = p + 1;
        }
    if (result.worst_quadrant == 0)
        result.worst_quadrant = 1;
    return result;
}

}  // namespace bobriq
