// =============================================================================
// transfer.cpp    PFD and pump charge against phase
// =============================================================================

#include "transfer.hpp"

#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

namespace bobriq {

namespace {

constexpr double dead_share = 0.5;    // a local slope under half the gain is dead

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

std::string picoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.3g ps", seconds * 1e12);
    return text;
}

Samples falling_edges(const Samples& time, const Samples& value, double level)
{
    Samples negated(value.size());
    std::transform(value.begin(), value.end(), negated.begin(), [](double v) { return -v; });
    return rising_edges(time, negated, -level);
}

double first_after(const Samples& edges, double t)
{
    const auto found = std::upper_bound(edges.begin(), edges.end(), t);
    if (found == edges.end())
        fail("no UP or DN edge after " + picoseconds(t));
    return *found;
}

// Trapezoidal integral over [a, b], the ends interpolated.
double integral(const Samples& time, const Samples& value, double a, double b)
{
    double sum = 0.0;
    for (size_t i = 1; i < time.size(); ++i) {
        const double t0 = time[i - 1], t1 = time[i];
        if (t1 <= a || t0 >= b || t1 <= t0)
            continue;
        const double lo = std::max(t0, a), hi = std::min(t1, b);
        const double v_lo = value[i - 1] + (value[i] - value[i - 1]) * (lo - t0) / (t1 - t0);
        const double v_hi = value[i - 1] + (value[i] - value[i - 1]) * (hi - t0) / (t1 - t0);
        sum += 0.5 * (v_lo + v_hi) * (hi - lo);
    }
    return sum;
}

}  // namespace

Transfer pfd_transfer(const TransferWaves& waves, double level, double period, int skip, int cycles, double fit_s)
{
    const Samples& time = *waves.time;
    if (skip < 0 || cycles < 3)
        fail("skip must be at least 0 and cycles at least 3");
    if (!(period > 0.0) || !(fit_s > 0.0))
        fail("period and fit window must be positive");
    if (waves.current->size() != time.size())
        fail("current and time differ in length");

    // ---- one point per cycle ----------------------------------------------------
    const Samples ref = rising_edges(time, *waves.ref, level);
    const Samples div = rising_edges(time, *waves.div, level);
    const size_t first = static_cast<size_t>(skip);
    if (ref.size() < first + static_cast<size_t>(cycles))
        fail("too few REF edges (" + std::to_string(ref.size()) + ", need " + std::to_string(first + cycles) + ")");
    const double tolerance = 1e-6 * period;

    Transfer result;
    std::vector<double> centres;
    for (size_t k = first; k < first + static_cast<size_t>(cycles); ++k) {
        const double from = ref[k] - period / 8, to = ref[k] + 7 * period / 8;
        if (from < time.front() - tolerance || to > time.back() + tolerance)
            fail("cycle " + std::to_string(k + 1) + "'s window runs outside the record");
        double nearest = 0.0;
        bool found = false;
        for (double edge : div)
            if (std::fabs(edge - ref[k]) < period / 2 && (!found || std::fabs(edge - ref[k]) < std::fabs(nearest - ref[k]))) {
                nearest = edge;
                found = true;
            }
        if (!found)
            fail("no DIV edge within half a period of REF edge " + std::to_string(k + 1));
        result.points.push_back({nearest - ref[k], integral(time, *waves.current, from, to)});
        centres.push_back(ref[k]);
    }

    // ---- phase order --------------------------------------------------------------
    std::vector<size_t> order(result.points.size());
    for (size_t i = 0; i < order.size(); ++i)
        order[i] = i;
    std::sort(order.begin(), order.end(),
              [&](size_t a, size_t b) { return result.points[a].phase_s < result.points[b].phase_s; });
    std::vector<TransferPoint> sorted;
    for (size_t i : order)
        sorted.push_back(result.points[i]);
    for (size_t i = 1; i < sorted.size(); ++i)
        if (!(sorted[i].phase_s > sorted[i - 1].phase_s))
            fail("two cycles at the same phase (" + picoseconds(sorted[i].phase_s) + ")");
    result.points = sorted;

    // ---- line about zero ------------------------------------------------------------
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    bool below = false, above = false;
    for (const auto& p : result.points) {
        if (std::fabs(p.phase_s) > fit_s)
            continue;
        n += 1;
        sx += p.phase_s;
        sy += p.charge_c;
        sxx += p.phase_s * p.phase_s;
        sxy += p.phase_s * p.charge_c;
        result.span_s = std::max(result.span_s, std::fabs(p.phase_s));
        below = below || p.phase_s < 0.0;
        above = above || p.phase_s > 0.0;
    }
    result.fitted = static_cast<int>(n);
    if (n < 3 || !below || !above)
        fail("fewer than 3 points within " + picoseconds(fit_s) + " of zero phase, or none on one side");
    result.gain_a = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    result.offset_c = (sy - result.gain_a * sx) / n;
    if (!(result.gain_a > 0.0))
        fail("charge does not rise with REF leading");

    // ---- dead zone and least gain ------------------------------------------------
    const auto& p = result.points;
    std::vector<bool> dead;
    result.gain_min = 1e9;
    for (size_t i = 0; i + 1 < p.size(); ++i) {
        const double slope = (p[i + 1].charge_c - p[i].charge_c) / (p[i + 1].phase_s - p[i].phase_s) / result.gain_a;
        dead.push_back(slope < dead_share);
        if (std::fabs(p[i].phase_s) <= fit_s && std::fabs(p[i + 1].phase_s) <= fit_s)
            result.gain_min = std::min(result.gain_min, slope);
    }
    for (size_t i = 0; i < dead.size(); ++i) {
        if (!(p[i].phase_s <= 0.0 && p[i + 1].phase_s >= 0.0) || !dead[i])
            continue;
        size_t lo = i, hi = i;
        while (lo > 0 && dead[lo - 1])
            --lo;
        while (hi + 1 < dead.size() && dead[hi + 1])
            ++hi;
        result.deadzone_s = p[hi + 1].phase_s - p[lo].phase_s;
        break;
    }

    // ---- reset pulse ------------------------------------------------------------------
    size_t zero = 0;
    for (size_t i = 1; i < order.size(); ++i)
        if (std::fabs(sorted[i].phase_s) < std::fabs(sorted[zero].phase_s))
            zero = i;
    const double start = centres[order[zero]] - period / 8;
    const double on = std::max(first_after(rising_edges(time, *waves.up, level), start),
                               first_after(rising_edges(time, *waves.down, level), start));
    const double off = std::min(first_after(falling_edges(time, *waves.up, level), start),
                                first_after(falling_edges(time, *waves.down, level), start));
    if (!(off > on))
        fail("UP and DN are never high together in the cycle nearest zero phase");
    result.reset_s = off - on;
    return result;
}

}  // namespace bobriq
