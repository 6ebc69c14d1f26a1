// =============================================================================
// isf.cpp    Impulse sensitivity of a ring node
// =============================================================================

#include "isf.hpp"

#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <complex>

namespace bobriq {

namespace {

constexpr double two_pi = 6.283185307179586476925;

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

}  // namespace

// ---- cycle average -----------------------------------------------------------

Cycle average_cycle(const Samples& time, const Samples& value, double level, double start, int points)
{
    if (points < 16)
        fail("a cycle needs at least 16 phase points");
    Samples edges;
    for (double t : rising_edges(time, value, level))
        if (t >= start)
            edges.push_back(t);
    if (edges.size() < 3)
        fail("fewer than two whole cycles after " + std::to_string(start * 1e9) + " ns");

    Cycle cycle;
    cycle.cycles = static_cast<int>(edges.size()) - 1;
    cycle.period = (edges.back() - edges.front()) / cycle.cycles;
    cycle.value.assign(static_cast<size_t>(points), 0.0);
    for (int c = 0; c < cycle.cycles; ++c) {
        const double begin = edges[static_cast<size_t>(c)];
        const double length = edges[static_cast<size_t>(c) + 1] - begin;
        for (int j = 0; j < points; ++j)
            cycle.value[static_cast<size_t>(j)] += interpolate(time, value, begin + length * j / points);
    }
    for (double& v : cycle.value)
        v /= cycle.cycles;
    cycle.low = *std::min_element(cycle.value.begin(), cycle.value.end());
    cycle.high = *std::max_element(cycle.value.begin(), cycle.value.end());
    if (!(cycle.high > cycle.low))
        fail("the cycle has no swing");
    return cycle;
}

// ---- waveform ISF ------------------------------------------------------------
// Derivatives come from the cycle's Fourier series up to the given harmonic.
// Where a rail-to-rail node settles, f' and f'' both decay and the ratio
// grows without bound, so the denominator is held at or above floor times its
// largest value. A sine has a constant denominator and is not affected.

Isf waveform_isf(const Samples& cycle, int harmonics, double floor)
{
    const size_t n = cycle.size();
    if (n < 16)
        fail("a cycle needs at least 16 phase points");
    if (harmonics < 1 || static_cast<size_t>(2 * harmonics) >= n)
        fail("harmonic count must lie between 1 and half the phase points");
    if (!(floor >= 0.0 && floor < 1.0))
        fail("denominator floor must lie in [0, 1)");

    const double low = *std::min_element(cycle.begin(), cycle.end());
    const double high = *std::max_element(cycle.begin(), cycle.end());
    if (!(high > low))
        fail("the cycle has no swing");
    const double mid = (high + low) / 2;
    const double half = (high - low) / 2;

    std::vector<std::complex<double>> coefficient(static_cast<size_t>(harmonics) + 1);
    for (int h = 1; h <= harmonics; ++h) {
        std::complex<double> sum = 0.0;
        for (size_t j = 0; j < n; ++j) {
            const double angle = two_pi * h * static_cast<double>(j) / static_cast<double>(n);
            sum += (cycle[j] - mid) / half * std::polar(1.0, -angle);
        }
        coefficient[static_cast<size_t>(h)] = sum * (2.0 / static_cast<double>(n));
    }

    Samples first(n), second(n);
    for (size_t j = 0; j < n; ++j) {
        const double theta = two_pi * static_cast<double>(j) / static_cast<double>(n);
        double d1 = 0.0, d2 = 0.0;
        for (int h = 1; h <= harmonics; ++h) {
            const std::complex<double> term = coefficient[static_cast<size_t>(h)] * std::polar(1.0, h * theta);
            d1 += -h * term.imag();
            d2 += -h * h * term.real();
        }
        first[j] = d1;
        second[j] = d2;
    }

    double largest = 0.0;
    for (size_t j = 0; j < n; ++j)
        largest = std::max(largest, first[j] * first[j] + second[j] * second[j]);
    if (!(largest > 0.0))
        fail("the cycle has no slope");

    Isf isf;
    isf.gamma.resize(n);
    for (size_t j = 0; j < n; ++j) {
        const double denominator = std::max(first[j] * first[j] + second[j] * second[j], floor * largest);
        isf.gamma[j] = first[j] / denominator;
    }
    isf.rms = std::sqrt(mean_square(isf.gamma));
    double sum = 0.0;
    for (double g : isf.gamma)
        sum += g;
    isf.dc = sum / static_cast<double>(n);
    return isf;
}

double periodic_interpolate(const Samples& grid, double phase)
{
    const size_t n = grid.size();
    if (n == 0)
        fail("empty phase grid");
    double position = phase / two_pi * static_cast<double>(n);
    position -= std::floor(position / static_cast<double>(n)) * static_cast<double>(n);
    const size_t i = static_cast<size_t>(position) % n;
    const double fraction = position - std::floor(position);
    return grid[i] + (grid[(i + 1) % n] - grid[i]) * fraction;
}

// Phase of an instant against the rising edge before it, with the period
// taken from the edges on either side.
double phase_at(const Samples& rising, double at)
{
    const auto after = std::upper_bound(rising.begin(), rising.end(), at);
    if (after == rising.begin() || after == rising.end())
        fail("no rising edge on both sides of " + std::to_string(at * 1e9) + " ns");
    const double before = *(after - 1);
    return two_pi * (at - before) / (*after - before);
}

// ---- charge kicks ------------------------------------------------------------

Kicks kick_shifts(const Samples& reference_edges, const Samples& kicked_edges, const Samples& kick_times,
                  double settle)
{
    if (kick_times.size() < 2)
        fail("fewer than two kicks");
    if (!std::is_sorted(kick_times.begin(), kick_times.end()))
        fail("kick times are not in order");

    auto nearest = [](const Samples& edges, double t) {
        const auto at = std::lower_bound(edges.begin(), edges.end(), t);
        double best = 1e300;
        if (at != edges.end())
            best = *at;
        if (at != edges.begin() && std::fabs(*(at - 1) - t) < std::fabs(best - t))
            best = *(at - 1);
        return best;
    };

    Kicks kicks;
    double earlier = 0.0;
    for (size_t i = 0; i < kick_times.size(); ++i) {
        const double kick = kick_times[i];
        const double next = i + 1 < kick_times.size() ? kick_times[i + 1] : reference_edges.back() + 1e-15;
        const size_t count = static_cast<size_t>(
            std::lower_bound(reference_edges.begin(), reference_edges.end(), next) - reference_edges.begin());
        if (count < 2)
            fail("no reference edges before kick " + std::to_string(i + 1));
        const double edge = reference_edges[count - 1];
        if (edge < kick + settle)
            fail("kick " + std::to_string(i + 1) + " has no settled edge before the next kick");

        const double period = edge - reference_edges[count - 2];
        const double partner = nearest(kicked_edges, edge);
        if (std::fabs(partner - edge) > period / 4)
            fail("kicked run has no edge near " + std::to_string(edge * 1e9) + " ns");

        const double total = -two_pi * (partner - edge) / period;
        kicks.phase.push_back(phase_at(reference_edges, kick));
        kicks.shift.push_back(total - earlier);
        earlier = total;
    }
    return kicks;
}

double mean_square(const Samples& values)
{
    if (values.empty())
        fail("no values");
    double sum = 0.0;
    for (double v : values)
        sum += v * v;
    return sum / static_cast<double>(values.size());
}

}  // namespace bobriq
