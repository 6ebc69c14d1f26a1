// =============================================================================
// measure.cpp    Clock figures from sampled waveforms
// =============================================================================

#include "measure.hpp"

#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <string>

namespace bobriq {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int max_fft_points = 1 << 23;

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// A window that ends at the last sample and spans length seconds. Rounding in
// the time column is forgiven up to 1 ppm of the window.
double window_start(const Samples& time, double length, const char* what)
{
    const double start = time.back() - length;
    if (start < time.front() - 1e-6 * length)
        fail(std::string(what) + " window of " + number(length * 1e9) + " ns is longer than the record (" +
             number((time.back() - time.front()) * 1e9) + " ns)");
    return std::max(start, time.front());
}

void check_lengths(const Samples& time, const Samples& value)
{
    if (time.size() != value.size() || time.size() < 2)
        fail("waveform needs at least two samples of equal length");
}

void fft(std::vector<std::complex<double>>& data)
{
    const size_t n = data.size();

    // bit reversal
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }

    // butterflies
    for (size_t length = 2; length <= n; length <<= 1) {
        const double angle = -2.0 * pi / static_cast<double>(length);
        for (size_t first = 0; first < n; first += length) {
            for (size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> twiddle = std::polar(1.0, angle * static_cast<double>(k));
                const std::complex<double> even = data[first + k];
                const std::complex<double> odd = data[first + k + length / 2] * twiddle;
                data[first + k] = even + odd;
                data[first + k + length / 2] = even - odd;
            }
        }
    }
}

double to_dbc(double ratio)
{
    return 20.0 * std::log10(std::max(ratio, 1e-15));
}

}  // namespace

// ---- edges and interpolation -------------------------------------------------

Samples rising_edges(const Samples& time, const Samples& value, double level)
{
    check_lengths(time, value);
    Samples edges;
    for (size_t i = 1; i < time.size(); ++i) {
        const double before = value[i - 1];
        const double after = value[i];
        if (before < level && after >= level)
            edges.push_back(time[i - 1] + (level - before) * (time[i] - time[i - 1]) / (after - before));
    }
    return edges;
}

double interpolate(const Samples& time, const Samples& value, double at)
{
    if (at <= time.front())
        return value.front();
    if (at >= time.back())
        return value.back();
    const size_t i = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), at) - time.begin());
    const double span = time[i] - time[i - 1];
    if (span <= 0.0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (at - time[i - 1]) / span;
}

// ---- frequency ---------------------------------------------------------------

double frequency(const Samples& edges, int skip)
{
    if (skip < 0)
        fail("negative skip");
    const size_t first = static_cast<size_t>(skip);
    if (edges.size() < first + 2)
        fail("too few rising edges (" + std::to_string(edges.size()) + ", need " + std::to_string(first + 2) +
             " with skip " + std::to_string(skip) + ")");
    const double cycles = static_cast<double>(edges.size() - 1 - first);
    return cycles / (edges.back() - edges[first]);
}

// ---- divider count -----------------------------------------------------------

DivideResult check_divide(const Samples& in_edges, const Samples& out_edges, int ratio, int skip)
{
    if (ratio < 1 || skip < 0)
        fail("ratio must be at least 1 and skip at least 0");
    if (out_edges.size() < static_cast<size_t>(skip) + 2)
        fail("too few output rising edges (" + std::to_string(out_edges.size()) + ", need " +
             std::to_string(skip + 2) + " for one whole period after skip " + std::to_string(skip) + ")");

    // Input edges are counted in [out_j, out_j+1), so a fixed propagation
    // delay through the divider does not move the count.
    DivideResult result;
    result.ok = true;
    for (size_t j = static_cast<size_t>(skip); j + 1 < out_edges.size(); ++j) {
        const auto low = std::lower_bound(in_edges.begin(), in_edges.end(), out_edges[j]);
        const auto high = std::lower_bound(in_edges.begin(), in_edges.end(), out_edges[j + 1]);
        const int count = static_cast<int>(high - low);
        result.counts.push_back(count);
        if (count != ratio)
            result.ok = false;
    }
    result.periods = static_cast<int>(result.counts.size());
    return result;
}

// ---- REF to DIV edge error ---------------------------------------------------

EdgeErrorResult edge_error(const Samples& ref_edges, const Samples& div_edges, double period, int cycles,
                           double record_start, double record_stop)
{
    if (!(period > 0.0) || cycles < 1)
        fail("period must be positive and cycles at least 1");
    const double window = period * cycles;
    if (window > (record_stop - record_start) * (1.0 + 1e-6))
        fail("window of " + std::to_string(cycles) + " reference cycles (" + number(window * 1e9) +
             " ns) is longer than the record (" + number((record_stop - record_start) * 1e9) + " ns)");
    if (div_edges.empty())
        fail("no DIV rising edges");

    // Only REF edges with half a period of record on both sides are used, so
    // that a DIV edge falling after the end of the record cannot be paired
    // with the previous DIV edge instead.
    Samples usable;
    for (double t : ref_edges)
        if (t - 0.5 * period >= record_start && t + 0.5 * period <= record_stop)
            usable.push_back(t);
    if (usable.size() < static_cast<size_t>(cycles))
        fail("too few REF rising edges (" + std::to_string(usable.size()) + " usable, need " +
             std::to_string(cycles) + ")");

    EdgeErrorResult result;
    for (size_t i = usable.size() - static_cast<size_t>(cycles); i < usable.size(); ++i) {
        const double ref = usable[i];
        const auto after = std::lower_bound(div_edges.begin(), div_edges.end(), ref);
        double nearest;
        if (after == div_edges.end())
            nearest = div_edges.back();
        else if (after == div_edges.begin())
            nearest = *after;
        else
            nearest = (*after - ref < ref - *(after - 1)) ? *after : *(after - 1);
        result.errors.push_back(nearest - ref);
    }

    const auto [low, high] = std::minmax_element(result.errors.begin(), result.errors.end());
    result.peak_to_peak = *high - *low;
    double sum = 0.0;
    for (double e : result.errors)
        sum += e;
    result.mean = sum / static_cast<double>(result.errors.size());
    return result;
}

// ---- reference spur ----------------------------------------------------------

SpurResult reference_spur(const Samples& time, const Samples& value, double level, double fref, int cycles)
{
    check_lengths(time, value);
    if (!(fref > 0.0) || cycles < 1)
        fail("fref must be positive and cycles at least 1");

    // The record is exactly cycles/fref long, so every harmonic of fref falls
    // on a bin. A Hann window leaves a bin-centred tone in its own bin and the
    // two beside it, with the same coherent gain for the carrier and its
    // sidebands, so their ratio is the unwindowed one. A carrier that still
    // drifts falls between bins; without the window it leaked into the
    // sideband bins as 1/(pi k) of itself, -28 dB at 8 bins, and read as a spur.
    const double length = cycles / fref;
    const double start = window_start(time, length, "spur");

    const auto first = std::lower_bound(time.begin(), time.end(), start);
    const size_t raw_points = static_cast<size_t>(time.end() - first);

    Samples window_time(first, time.end());
    Samples window_value(value.begin() + (first - time.begin()), value.end());
    const size_t crossings = window_time.size() >= 2 ? rising_edges(window_time, window_value, level).size() : 0;
    if (crossings < 2)
        fail("signal does not cross level " + number(level) + " in the spur window");

    // Sample at 16 points per carrier cycle or at the raw density, whichever
    // is finer, rounded up to a power of two for the FFT.
    const double estimate = static_cast<double>(crossings) / length;
    const double wanted = std::max({static_cast<double>(raw_points), 16.0 * estimate * length, 64.0});
    if (wanted > max_fft_points)
        fail("spur window needs more than " + std::to_string(max_fft_points) + " points");
    size_t points = 64;
    while (static_cast<double>(points) < wanted)
        points <<= 1;

    std::vector<std::complex<double>> spectrum(points);
    const double step = length / static_cast<double>(points);
    for (size_t j = 0; j < points; ++j) {
        const double hann = 0.5 * (1.0 - std::cos(2.0 * pi * static_cast<double>(j) / static_cast<double>(points)));
        spectrum[j] = hann * (interpolate(time, value, start + step * static_cast<double>(j)) - level);
    }
    fft(spectrum);

    // carrier and sidebands
    const size_t half = points / 2;
    size_t carrier = 1;
    for (size_t k = 2; k < half; ++k)
        if (std::abs(spectrum[k]) > std::abs(spectrum[carrier]))
            carrier = k;
    const size_t offset = static_cast<size_t>(cycles);
    if (carrier <= offset || carrier + offset >= half)
        fail("carrier bin " + std::to_string(carrier) + " leaves no room for the reference sidebands");

    const double carrier_amplitude = std::abs(spectrum[carrier]);
    SpurResult result;
    result.lower_dbc = to_dbc(std::abs(spectrum[carrier - offset]) / carrier_amplitude);
    result.upper_dbc = to_dbc(std::abs(spectrum[carrier + offset]) / carrier_amplitude);
    result.spur_dbc = std::max(result.lower_dbc, result.upper_dbc);
    result.carrier_hz = static_cast<double>(carrier) * fref / cycles;
    result.carrier_bin = static_cast<int>(carrier);
    result.points = static_cast<int>(points);
    return result;
}

// ---- ring point --------------------------------------------------------------

namespace {

// Mean of a sampled signal over [from, to], trapezoids with the ends
// interpolated.
double mean_between(const Samples& time, const Samples& value, double from, double to)
{
    const size_t first = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), from) - time.begin());
    double previous_time = from;
    double previous_value = interpolate(time, value, from);
    double area = 0.0;
    for (size_t i = first; i < time.size() && time[i] < to; ++i) {
        area += 0.5 * (previous_value + value[i]) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = value[i];
    }
    area += 0.5 * (previous_value + interpolate(time, value, to)) * (to - previous_time);
    return area / (to - from);
}

}  // namespace

RingPointResult ring_point(const Samples& time, const Samples& signal, const Samples& current, double level,
                           const RingPointWindow& window)
{
    check_lengths(time, signal);
    check_lengths(time, current);
    if (!(window.ramp > 0.0) || window.swing == 0.0 || !(window.hold > window.start) || window.settle < 0.0)
        fail("ring point window needs start < hold, a settle of at least 0, a positive ramp and a swing");
    if (time.back() < window.hold + window.ramp * (1.0 - 1e-6))
        fail("record ends at " + number(time.back() * 1e9) + " ns, before the ramp ends at " +
             number((window.hold + window.ramp) * 1e9) + " ns");

    // Whole cycles of the hold from the first edge after start, and whole
    // cycles of the ramp from the first edge after hold + settle.
    const Samples edges = rising_edges(time, signal, level);
    const auto at = [&](double t) {
        return static_cast<size_t>(std::lower_bound(edges.begin(), edges.end(), t) - edges.begin());
    };
    const size_t first = at(window.start);
    const size_t hold_end = at(window.hold);
    const size_t ramp_first = at(window.hold + window.settle);
    const int hold_cycles = hold_end > first ? static_cast<int>(hold_end - first - 1) : 0;
    const int ramp_cycles = edges.size() > ramp_first ? static_cast<int>(edges.size() - ramp_first - 1) : 0;
    if (hold_cycles < 6 || ramp_cycles < 3)
        fail("too few whole cycles (" + std::to_string(hold_cycles) + " in the hold, need 6, and " +
             std::to_string(ramp_cycles) + " in the ramp, need 3)");

    const double hold_from = edges[first], hold_to = edges[hold_end - 1];
    const double ramp_from = edges[ramp_first], ramp_to = edges.back();

    // ngspice gives the source a negative current when it charges the ring's
    // load, so a load draws less than the hold's leakage on a rising ramp.
    RingPointResult result;
    result.frequency_hz = hold_cycles / (hold_to - hold_from);
    result.load_f = -(mean_between(time, current, ramp_from, ramp_to) - mean_between(time, current, hold_from, hold_to)) /
                    (window.swing / window.ramp);
    result.hold_cycles = hold_cycles;
    result.ramp_cycles = ramp_cycles;
    if (!(result.load_f > 0.0))
        fail("load on the controlled source is not positive (" + number(result.load_f * 1e15) + " fF)");
    return result;
}

// ---- supply power ------------------------------------------------------------

double mean_power(const Samples& time, const Samples& current, double vdd, double period, int cycles)
{
    check_lengths(time, current);
    if (!(period > 0.0) || cycles < 1)
        fail("period must be positive and cycles at least 1");
    const double length = period * cycles;
    const double start = window_start(time, length, "power");

    // trapezoids from the window start
    const size_t first = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), start) - time.begin());
    double previous_time = start;
    double previous_current = interpolate(time, current, start);
    double charge = 0.0;
    for (size_t i = first; i < time.size(); ++i) {
        charge += 0.5 * (previous_current + current[i]) * (time[i] - previous_time);
        previous_time = time[i];
        previous_current = current[i];
    }

    // ngspice gives a source that delivers power a negative branch current.
    return -vdd * charge / (time.back() - start);
}

}  // namespace bobriq
