// =============================================================================
// measure_tests.cpp    Known-answer tests for bobriq-measure
// =============================================================================

#include "isf.hpp"
#include "measure.hpp"
#include "mismatch.hpp"
#include "noise.hpp"
#include "quadrature.hpp"
#include "transfer.hpp"
#include "wrdata.hpp"
#include "tool_checks.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

using namespace bobriq;
using namespace bobriq_tests;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// ---- synthetic waveforms -----------------------------------------------------

struct Trace {
    Samples time;
    Samples value;
};

// Piecewise-linear clock with a rise and fall of 20 ps, centred on each given
// rising-edge time, so that the crossing of vdd/2 is exact under linear
// interpolation. Filler points every 7 ps keep the grid uneven.
Trace make_clock(const Samples& rising, double high_time, double stop, double vdd = 0.7)
{
    const double ramp = 20 * ps;
    Samples corner_time{0.0};
    Samples corner_value{0.0};
    for (double edge : rising) {
        const double fall = edge + high_time;
        for (auto [t, v] : {std::pair{edge - ramp / 2, 0.0}, std::pair{edge + ramp / 2, vdd},
                            std::pair{fall - ramp / 2, vdd}, std::pair{fall + ramp / 2, 0.0}}) {
            corner_time.push_back(t);
            corner_value.push_back(v);
        }
    }
    corner_time.push_back(stop);
    corner_value.push_back(0.0);

    Trace trace;
    trace.time = corner_time;
    for (double t = 0.0; t < stop; t += 7 * ps)
        trace.time.push_back(t);
    std::sort(trace.time.begin(), trace.time.end());
    trace.time.erase(std::unique(trace.time.begin(), trace.time.end()), trace.time.end());
    for (double t : trace.time)
        trace.value.push_back(interpolate(corner_time, corner_value, t));
    return trace;
}

Samples regular_edges(double first, double period, int count)
{
    Samples edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(first + period * k);
    return edges;
}

Trace sampled(double stop, double step, const std::function<double(double)>& signal)
{
    Trace trace;
    const long points = std::lround(stop / step);
    for (long j = 0; j <= points; ++j) {
        const double t = step * static_cast<double>(j);
        trace.time.push_back(t);
        trace.value.push_back(signal(t));
    }
    return trace;
}

void write_wrdata(const std::string& path, const Trace& first, const std::string& first_name,
                  const Trace* second = nullptr, const std::string& second_name = "")
{
    std::ofstream file(path);
    file << " time            " << first_name;
    if (second)
        file << "  " << second_name;
    file << '\n';
    char row[128];
    for (size_t i = 0; i < first.time.size(); ++i) {
        std::snprintf(row, sizeof row, " %.12e  %.12e", first.time[i], first.value[i]);
        file << row;
        if (second) {
            std::snprintf(row, sizeof row, "  %.12e", interpolate(second->time, second->value, first.time[i]));
            file << row;
        }
        file << " \n";
    }
}

// ---- running the tool --------------------------------------------------------

ToolRun run_tool(const std::vector<std::string>& args)
{
    return bobriq_tests::run_tool(args, "tool");
}

std::string case_file(const std::string& name)
{
    return std::string(MEASURE_CASES) + "/" + name;
}

void expect_file_error(const std::vector<std::string>& args, const std::string& file, const std::string& fragment)
{
    const ToolRun run = run_tool(args);
    check(run.status != 0, "non-zero exit");
    check(run.out.empty(), "no figure on stdout");
    check(run.err.find(file) != std::string::npos, "message names the file");
    check(run.err.find(fragment) != std::string::npos, "message contains '" + fragment + "'");
    check(std::count(run.err.begin(), run.err.end(), '\n') == 1, "message is one line");
}


// =============================================================================
// PFD and pump transfer
// =============================================================================

// A tri-state detector and pump drawn cycle by cycle: UP from REF, DN from
// DIV, both cleared one reset after the later edge, each current ramped over
// 0.5 ps about its switching times so that the trapezoid sums it exactly. Every
// cycle adds a pulse of extra charge late in the cycle. Phases are DIV - REF,
// and within +-dead of zero neither current flows.
struct PfdCase {
    std::vector<double> phases{0.0, -1 * ps, 1 * ps, -3 * ps, 3 * ps, -6 * ps, 6 * ps, -12 * ps, 12 * ps,
                               -30 * ps, 30 * ps};
    double current = 100e-6;
    double extra = 0.5e-15;
    double reset = 40 * ps;
    double dead = 0.0;
};

struct PfdWaves {
    Trace ref, div, up, down, current;
};

struct Pulse {
    double on, off, level;
};

// Pulses that never overlap, each ramped over ramp about its ends
Trace pulses(const std::vector<Pulse>& list, double ramp, double stop)
{
    Samples corner_time{0.0}, corner_value{0.0};
    for (const auto& pulse : list) {
        for (auto [t, v] : {std::pair{pulse.on - ramp / 2, 0.0}, std::pair{pulse.on + ramp / 2, pulse.level},
                            std::pair{pulse.off - ramp / 2, pulse.level}, std::pair{pulse.off + ramp / 2, 0.0}}) {
            corner_time.push_back(t);
            corner_value.push_back(v);
        }
    }
    corner_time.push_back(stop);
    corner_value.push_back(0.0);
    Trace trace;
    trace.time = corner_time;
    for (double t = 0.0; t < stop; t += 3 * ps)
        trace.time.push_back(t);
    std::sort(trace.time.begin(), trace.time.end());
    trace.time.erase(std::unique(trace.time.begin(), trace.time.end()), trace.time.end());
    for (double t : trace.time)
        trace.value.push_back(interpolate(corner_time, corner_value, t));
    return trace;
}

PfdWaves pfd_waves(const PfdCase& c)
{
    const double period = 4 * ns, first = 1 * ns, stop = first + c.phases.size() * period - 0.4 * ns;
    std::vector<Pulse> ref, div, up, down, net;
    for (size_t k = 0; k < c.phases.size(); ++k) {
        const double r = first + k * period, d = r + c.phases[k], off = std::max(r, d) + c.reset;
        ref.push_back({r, r + period / 2, 0.7});
        div.push_back({d, d + period / 2, 0.7});
        up.push_back({r, off, 0.7});
        down.push_back({d, off, 0.7});
        if (c.phases[k] > c.dead)
            net.push_back({r + c.dead, d, c.current});
        if (c.phases[k] < -c.dead)
            net.push_back({d + c.dead, r, -c.current});
        net.push_back({r + 1 * ns, r + 1 * ns + 100 * ps, c.extra / (100 * ps)});
    }
    return {pulses(ref, 20 * ps, stop), pulses(div, 20 * ps, stop), pulses(up, 20 * ps, stop),
            pulses(down, 20 * ps, stop), pulses(net, 0.5 * ps, stop)};
}

Transfer measure_pfd(const PfdWaves& w, double fit, int cycles = 10)
{
    // every trace on the current's grid
    auto on_grid = [&](const Trace& trace) {
        Samples values;
        for (double t : w.current.time)
            values.push_back(interpolate(trace.time, trace.value, t));
        return values;
    };
    const Samples ref = on_grid(w.ref), div = on_grid(w.div), up = on_grid(w.up), down = on_grid(w.down);
    return pfd_transfer({&w.current.time, &ref, &div, &w.current.value, &up, &down}, 0.35, 4 * ns, 1, cycles, fit);
}

void pfd_line_known()
{
    // With equal currents the charge is I * phase + extra, so the line's gain
    // is I, its offset the extra charge, and the lock sits at -extra / I.
    const PfdCase c;
    const Transfer t = measure_pfd(pfd_waves(c), 8 * ps);
    check(t.points.size() == 10, "ten points after the settling cycle");
    check_near(t.points.front().phase_s / ps, -30, 1e-3, "most negative phase first");
    check_near(t.gain_a / 1e-6, 100, 0.05, "gain is the pump current (uA)");
    check_near(t.offset_c / 1e-15, 0.5, 0.002, "offset is the extra charge (fC)");
    check_near(-t.offset_c / t.gain_a / ps, -5, 0.02, "lock at -5 ps");
    check_near(t.span_s / ps, 6, 1e-3, "line spans the points within 8 ps");
    check(t.fitted == 6, "six points under the line");
    check_near(t.deadzone_s, 0.0, 0.0, "no dead zone");
    check_near(t.gain_min, 1.0, 0.01, "every local slope equals the gain");
    check_near(t.reset_s / ps, 40, 0.05, "reset pulse at zero phase");
}

void pfd_offset_sign()
{
    // A negative extra charge moves the lock to positive phase.
    PfdCase c;
    c.extra = -0.3e-15;
    c.current = 60e-6;
    const Transfer t = measure_pfd(pfd_waves(c), 8 * ps);
    check_near(t.offset_c / 1e-15, -0.3, 0.002, "negative offset (fC)");
    check_near(-t.offset_c / t.gain_a / ps, 5, 0.03, "lock at +5 ps");
    check_near(t.gain_a / 1e-6, 60, 0.05, "gain (uA)");
}

void pfd_deadzone_known()
{
    // No current within 5 ps of zero: the local slopes from -6 to 6 ps fall
    // under half the gain of the line over the whole sweep.
    PfdCase c;
    c.extra = 0.0;
    c.dead = 5 * ps;
    const Transfer t = measure_pfd(pfd_waves(c), 31 * ps);
    check_near(t.deadzone_s / ps, 12, 1e-3, "dead from -6 to 6 ps");
    check_near(t.gain_min, 0.0, 1e-6, "flat at zero phase");
    check(t.gain_a < 100e-6, "line gain under the pump current");
}

void pfd_swapped_inputs()
{
    // REF and DIV swapped: the charge falls as the read phase rises.
    PfdWaves w = pfd_waves(PfdCase{});
    std::swap(w.ref, w.div);
    check_throws([&] { measure_pfd(w, 8 * ps); }, "does not rise", "swapped REF and DIV refused");
}

void pfd_short_record()
{
    const PfdWaves w = pfd_waves(PfdCase{});
    check_throws([&] { measure_pfd(w, 8 * ps, 11); }, "too few REF edges", "eleven cycles asked of ten");
    check_throws([&] { measure_pfd(w, 0.5 * ps); }, "fewer than 3 points", "no points under a narrow line");
}

void cli_pfd_file()
{
    const PfdWaves w = pfd_waves(PfdCase{});
    {
        std::ofstream file("pfd_case.txt");
        file << " time v(clk_ref) v(clk_div) v(up) v(dn) i(vsense)\n";
        char row[200];
        for (size_t i = 0; i < w.current.time.size(); ++i) {
            const double t = w.current.time[i];
            std::snprintf(row, sizeof row, " %.12e %.9e %.9e %.9e %.9e %.12e\n", t, interpolate(w.ref.time, w.ref.value, t),
                          interpolate(w.div.time, w.div.value, t), interpolate(w.up.time, w.up.value, t),
                          interpolate(w.down.time, w.down.value, t), w.current.value[i]);
            file << row;
        }
    }
    const std::vector<std::string> args = {"pfd", "pfd_case.txt", "--ref", "v(clk_ref)", "--div", "v(clk_div)",
                                           "--current", "i(vsense)", "--up", "v(up)", "--dn", "v(dn)",
                                           "--level", "0.35", "--period", "4n", "--skip", "1", "--cycles", "10",
                                           "--fit", "8p"};
    const ToolRun run = run_tool(args);
    check(run.status == 0, "pfd runs");
    size_t points = 0;
    for (size_t at = run.out.find("point = "); at != std::string::npos; at = run.out.find("point = ", at + 1))
        ++points;
    check(points == 10 && run.out.compare(0, 14, "point = -3e-11") == 0, "ten points printed, most negative first");
    check_near(figure(run.out, "pfd_offset_c") / 1e-15, 0.5, 0.002, "offset (fC)");
    check_near(figure(run.out, "pfd_gain_a") / 1e-6, 100, 0.05, "gain (uA)");
    check_near(figure(run.out, "pfd_static_ps"), -5, 0.02, "lock phase (ps)");

    std::vector<std::string> missing = args;
    missing[9] = "i(vout)";
    expect_file_error(missing, "pfd_case.txt", "i(vout)");
}

// ---- edges and frequency -----------------------------------------------------

void edges_interpolated()
{
    const Samples time{0.0, 10 * ps, 20 * ps, 30 * ps, 40 * ps, 50 * ps};
    const Samples value{0.0, 1.0, 0.0, 0.3, 0.2, 0.5};
    const Samples edges = rising_edges(time, value, 0.3);
    check(edges.size() == 3, "three rising crossings of 0.3");
    if (edges.size() == 3) {
        check_near(edges[0] / ps, 3.0, 1e-9, "first edge (ps)");
        check_near(edges[1] / ps, 30.0, 1e-9, "edge landing on a sample (ps)");
        check_near(edges[2] / ps, 43.3333333333, 1e-6, "third edge (ps)");
    }

    const Samples high_start{0.7, 0.7, 0.0, 0.0};
    check(rising_edges(Samples{0, 1, 2, 3}, high_start, 0.35).empty(), "a record starting high has no edge");
}

void freq_square()
{
    const Trace clock = make_clock(regular_edges(50 * ps, 200 * ps, 40), 100 * ps, 8.1 * ns);
    check_near(frequency(rising_edges(clock.time, clock.value, 0.35), 0) / 1e9, 5.0, 1e-9, "5 GHz square (GHz)");
}

void freq_skip()
{
    // Three cycles at 4 GHz, then 5 GHz.
    Samples edges = regular_edges(50 * ps, 250 * ps, 4);
    for (double t : regular_edges(edges.back() + 200 * ps, 200 * ps, 30))
        edges.push_back(t);
    const Trace clock = make_clock(edges, 100 * ps, 7.2 * ns);
    const Samples found = rising_edges(clock.time, clock.value, 0.35);
    check_near(frequency(found, 3) / 1e9, 5.0, 1e-9, "skip 3 leaves 5 GHz (GHz)");
    check(std::fabs(frequency(found, 0) / 1e9 - 5.0) > 0.01, "skip 0 includes the 4 GHz cycles");
    check_throws([&] { frequency(found, 33); }, "too few rising edges", "skip past the record");
}

// ---- divider -----------------------------------------------------------------

// A divide-by-17 pair at 5 GHz. The output lags its input edge by 30 ps and
// its first period holds only 5 input edges, as after a start-up.
struct DividerPair {
    Samples in;
    Samples out;
};

DividerPair divider_17()
{
    DividerPair pair;
    pair.in = regular_edges(100 * ps, 200 * ps, 17 * 12);
    pair.out.push_back(pair.in[0] + 30 * ps);
    for (size_t k = 5; k < pair.in.size(); k += 17)
        pair.out.push_back(pair.in[k] + 30 * ps);
    return pair;
}

DivideResult run_divide(const DividerPair& pair, int ratio, int skip)
{
    const double stop = pair.in.back() + 400 * ps;
    const Trace in = make_clock(pair.in, 100 * ps, stop);
    const Trace out = make_clock(pair.out, 2 * 200 * ps, stop);
    return check_divide(rising_edges(in.time, in.value, 0.35), rising_edges(out.time, out.value, 0.35), ratio, skip);
}

void divide_17_clean()
{
    const DividerPair pair = divider_17();
    const DivideResult result = run_divide(pair, 17, 1);
    check(result.ok, "divide by 17 passes after skipping the start-up period");
    check(result.periods == static_cast<int>(pair.out.size()) - 2, "complete periods after skip");
    check(!run_divide(pair, 17, 0).ok, "the 5-edge start-up period fails without skip");
}

void divide_17_missing_input_edge()
{
    DividerPair pair = divider_17();
    pair.in.erase(pair.in.begin() + 100);
    const DivideResult result = run_divide(pair, 17, 1);
    check(!result.ok, "one missing input edge fails");
    check(std::count(result.counts.begin(), result.counts.end(), 16) == 1, "exactly one period holds 16");
}

void divide_17_missing_output_edge()
{
    DividerPair pair = divider_17();
    pair.out.erase(pair.out.begin() + 6);
    const DivideResult result = run_divide(pair, 17, 1);
    check(!result.ok, "one missing output edge fails");
    check(std::count(result.counts.begin(), result.counts.end(), 34) == 1, "exactly one period holds 34");
}

void divide_wrong_ratio()
{
    const DividerPair pair = divider_17();
    check(!run_divide(pair, 16, 1).ok, "ratio 16 fails on a divide by 17");
    check(!run_divide(pair, 18, 1).ok, "ratio 18 fails on a divide by 17");
}

// ---- REF to DIV edge error ---------------------------------------------------

// REF at 250 MHz. DIV lags by a large error for the first 20 cycles (settling),
// then by 12.5 ps with a +-1.5 ps alternating wobble.
struct ClockPair {
    Samples ref;
    Samples div;
    double stop;
};

ClockPair locked_pair(const std::vector<double>& wobble)
{
    ClockPair pair;
    pair.ref = regular_edges(1 * ns, 4 * ns, 40);
    for (size_t k = 0; k < pair.ref.size(); ++k) {
        const double error = k < 20 ? 300 * ps : 12.5 * ps + wobble[k % wobble.size()];
        pair.div.push_back(pair.ref[k] + error);
    }
    pair.stop = pair.ref.back() + 3 * ns;
    return pair;
}

EdgeErrorResult run_edge_error(const Samples& ref, const Samples& div, double stop, int cycles)
{
    const Trace ref_trace = make_clock(ref, 2 * ns, stop);
    const Trace div_trace = make_clock(div, 2 * ns, stop);
    return edge_error(rising_edges(ref_trace.time, ref_trace.value, 0.35),
                      rising_edges(div_trace.time, div_trace.value, 0.35), 4 * ns, cycles, 0.0, stop);
}

void lock_offset_wobble()
{
    const ClockPair pair = locked_pair({1.5 * ps, -1.5 * ps});
    const EdgeErrorResult result = run_edge_error(pair.ref, pair.div, pair.stop, 20);
    check_near(result.peak_to_peak / ps, 3.0, 0.01, "lock_pp (ps)");
    check_near(std::fabs(result.mean) / ps, 12.5, 0.01, "static phase (ps)");
    check_near(result.mean / ps, 12.5, 0.01, "signed mean, DIV late (ps)");
}

void lock_swapped_sign()
{
    const ClockPair pair = locked_pair({1.5 * ps, -1.5 * ps});
    const EdgeErrorResult result = run_edge_error(pair.div, pair.ref, pair.stop, 20);
    check_near(result.mean / ps, -12.5, 0.01, "signed mean with REF and DIV swapped (ps)");
    check_near(result.peak_to_peak / ps, 3.0, 0.01, "lock_pp unchanged by the swap (ps)");
}

void lock_wobble_order()
{
    // Unequal excursions (+3 and -1 ps) in both orders give the same 4 ps.
    const std::vector<double> high_first{3 * ps, 0.0, 0.0, -1 * ps, 0.0};
    const std::vector<double> low_first{-1 * ps, 0.0, 0.0, 3 * ps, 0.0};
    const ClockPair first = locked_pair(high_first);
    const ClockPair second = locked_pair(low_first);
    check_near(run_edge_error(first.ref, first.div, first.stop, 20).peak_to_peak / ps, 4.0, 0.01,
               "lock_pp, high excursion first (ps)");
    check_near(run_edge_error(second.ref, second.div, second.stop, 20).peak_to_peak / ps, 4.0, 0.01,
               "lock_pp, low excursion first (ps)");
    check_near(run_edge_error(first.ref, first.div, first.stop, 20).mean / ps, 12.9, 0.01,
               "mean with unequal excursions (ps)");
}

void lock_last_cycles()
{
    const ClockPair pair = locked_pair({1.5 * ps, -1.5 * ps});
    const EdgeErrorResult settled = run_edge_error(pair.ref, pair.div, pair.stop, 20);
    check(settled.errors.size() == 20, "twenty pairs in the window");
    const EdgeErrorResult longer = run_edge_error(pair.ref, pair.div, pair.stop, 21);
    check_near(longer.peak_to_peak / ps, 300.0 - 11.0, 0.01, "21 cycles reach back into the settling (ps)");
    check_throws([&] { run_edge_error(pair.ref, pair.div, pair.stop, 45); }, "longer than the record",
                 "window longer than the record");
}

// ---- reference spur ----------------------------------------------------------

// A 5.0 GHz tone with PM at 250 MHz, index beta, and AM cos(wm t) of depth a.
// Its spectrum is exact:
//   carrier  J0(beta)
//   upper    J1(beta) + a/2 (J0(beta) + J2(beta))
//   lower   -J1(beta) + a/2 (J0(beta) + J2(beta))
// For beta = 0.02: J0 = 0.99990000, J1 = 0.0099995000, J2 = 0.0000499983.
// The first 4 reference cycles carry a 4 GHz tone that the window must skip.
constexpr double carrier_hz = 5.0e9;
constexpr double fref = 250e6;
constexpr int spur_cycles = 8;

SpurResult run_pm_tone(double beta, double depth)
{
    const double lead = 4 / fref;
    const double stop = lead + spur_cycles / fref;
    const Trace tone = sampled(stop, 1 * ps, [&](double t) {
        if (t < lead)
            return 0.35 + 0.3 * std::cos(2 * pi * 4.0e9 * t + 0.5 * std::sin(2 * pi * fref * t));
        const double phase = 2 * pi * carrier_hz * t + beta * std::sin(2 * pi * fref * t);
        return 0.35 + 0.3 * (1 + depth * std::cos(2 * pi * fref * t)) * std::cos(phase);
    });
    return reference_spur(tone.time, tone.value, 0.35, fref, spur_cycles);
}

double db(double ratio)
{
    return 20 * std::log10(std::fabs(ratio));
}

void spur_pm_bessel()
{
    const double beta = 0.02;
    const double expected = db(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
    check_near(expected, -39.99957, 1e-4, "J1/J0 at beta 0.02 (dBc)");

    const SpurResult result = run_pm_tone(beta, 0.0);
    check_near(result.spur_dbc, expected, 0.1, "PM sideband (dBc)");
    check_near(result.lower_dbc, result.upper_dbc, 0.01, "PM sidebands equal (dB)");
    check_near(result.carrier_hz / 1e9, 5.0, 1e-9, "carrier (GHz)");
}

void check_am_tone(double depth)
{
    const double beta = 0.02;
    const double j0 = std::cyl_bessel_j(0.0, beta);
    const double j1 = std::cyl_bessel_j(1.0, beta);
    const double j2 = std::cyl_bessel_j(2.0, beta);
    const double upper = db((j1 + depth / 2 * (j0 + j2)) / j0);
    const double lower = db((-j1 + depth / 2 * (j0 + j2)) / j0);

    const SpurResult result = run_pm_tone(beta, depth);
    check_near(result.upper_dbc, upper, 0.1, "upper sideband (dBc)");
    check_near(result.lower_dbc, lower, 0.1, "lower sideband (dBc)");
    check(std::fabs(upper - lower) > 6.0, "sidebands differ by more than 6 dB");
    check_near(result.spur_dbc, std::max(upper, lower), 0.1, "spur is the larger sideband (dBc)");
}

void spur_am_upper_larger()
{
    check_am_tone(+0.01);
}

void spur_am_lower_larger()
{
    check_am_tone(-0.01);
}

void spur_clean_square()
{
    const double stop = 12 / fref;
    const Trace clock = make_clock(regular_edges(50 * ps, 200 * ps, static_cast<int>(std::lround(stop / (200 * ps)))),
                                   100 * ps, stop);
    const SpurResult result = reference_spur(clock.time, clock.value, 0.35, fref, spur_cycles);
    check_near(result.carrier_hz / 1e9, 5.0, 1e-9, "square carrier (GHz)");
    check(result.spur_dbc < -100.0, "clean square has no reference spur");
    std::cout << "      spur_dbc " << result.spur_dbc << "\n";
}

void spur_square_jitter()
{
    // Edges displaced by A sin(wm t) give the fundamental a PM index of wc A.
    const double displacement = 0.5 * ps;
    const double beta = 2 * pi * carrier_hz * displacement;
    const double expected = db(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));

    const double stop = 12 / fref;
    Samples edges;
    for (double t = 50 * ps; t < stop; t += 200 * ps)
        edges.push_back(t + displacement * std::sin(2 * pi * fref * t));
    Trace clock = make_clock(edges, 100 * ps, stop);
    const SpurResult result = reference_spur(clock.time, clock.value, 0.35, fref, spur_cycles);
    check_near(result.spur_dbc, expected, 0.1, "square with 0.5 ps sinusoidal edge shift (dBc)");
}

void spur_carrier_between_bins()
{
    // A clean tone a third of a bin off 5.0 GHz, as a carrier that still
    // drifts: without a window it leaks -28 dB into the sideband bins.
    const double lead = 4 / fref;
    const double stop = lead + spur_cycles / fref;
    const double off_bin = carrier_hz + fref / spur_cycles / 3;
    const Trace tone = sampled(stop, 1 * ps, [&](double t) { return 0.35 + 0.3 * std::cos(2 * pi * off_bin * t); });
    const SpurResult result = reference_spur(tone.time, tone.value, 0.35, fref, spur_cycles);
    check(result.spur_dbc < -60.0, "a clean carrier between bins reads no spur");
    std::cout << "      spur_dbc " << result.spur_dbc << "\n";
}

// ---- supply power ------------------------------------------------------------

// 1 mA steady plus a 10 mA trapezoid of 100 ps area-width each 4 ns, drawn
// from the supply (negative branch current), after three cycles of 50 mA
// start-up. The mean is 1.25 mA, or 0.875 mW at 0.7 V.
Trace supply_current(double sign)
{
    const double period = 4 * ns;
    Samples corner_time{0.0, 12 * ns - 1 * ps};
    Samples corner_value{-50e-3, -50e-3};
    for (int k = 3; k < 12; ++k) {
        const double t = period * k + 1.3 * ns;
        for (auto [at, i] : {std::pair{t - 1.3 * ns, -1e-3}, std::pair{t, -1e-3}, std::pair{t + 20 * ps, -11e-3},
                             std::pair{t + 100 * ps, -11e-3}, std::pair{t + 120 * ps, -1e-3}}) {
            corner_time.push_back(at);
            corner_value.push_back(i);
        }
    }
    corner_time.push_back(12 * period);
    corner_value.push_back(-1e-3);

    Trace trace;
    trace.time = corner_time;
    for (double t = 0.0; t < 12 * period; t += 13 * ps)
        trace.time.push_back(t);
    std::sort(trace.time.begin(), trace.time.end());
    trace.time.erase(std::unique(trace.time.begin(), trace.time.end()), trace.time.end());
    for (double t : trace.time)
        trace.value.push_back(sign * interpolate(corner_time, corner_value, t));
    return trace;
}

void power_pulse()
{
    const Trace current = supply_current(+1.0);
    check_near(mean_power(current.time, current.value, 0.7, 4 * ns, 5) * 1e3, 0.875, 1e-9, "5 cycles (mW)");
    check_near(mean_power(current.time, current.value, 0.7, 4 * ns, 9) * 1e3, 0.875, 1e-9, "9 cycles (mW)");
}

void power_sign()
{
    const Trace current = supply_current(-1.0);
    check_near(mean_power(current.time, current.value, 0.7, 4 * ns, 5) * 1e3, -0.875, 1e-9,
               "source absorbing power reads negative (mW)");
}

void power_window()
{
    const Trace current = supply_current(+1.0);
    check(mean_power(current.time, current.value, 0.7, 4 * ns, 10) * 1e3 > 1.0, "10 cycles reach the start-up");
    check_throws([&] { mean_power(current.time, current.value, 0.7, 4 * ns, 13); }, "longer than the record",
                 "window longer than the record");
}

// ---- ring point --------------------------------------------------------------

// A 4.5 GHz sine clock whose rising crossings of vdd/2 fall on k/f, and a
// vctrl current of -2 uA leakage plus a 30 uA ripple at the ring frequency.
// From the ramp on, a load of 50 fF draws C*dv/dt more (negative, as
// ngspice reads a source that charges its load), times load_sign.
struct RingRecord {
    Samples time, clock, current;
};

constexpr double ring_f = 4.5e9;
constexpr double ring_load = 50e-15;
constexpr double ring_hold = 2.78 * ns;
constexpr double ring_ramp = 1.2 * ns;
constexpr double ring_swing = 0.03;

RingRecord ring_record(double hold, double load_sign)
{
    RingRecord record;
    const double stop = hold + ring_ramp;
    for (long j = 0; j <= std::lround(stop / ps); ++j) {
        const double t = j * ps;
        const double phase = 2 * pi * ring_f * t;
        double i = -2e-6 + 30e-6 * std::sin(phase + 0.7);
        if (t > hold)
            i -= load_sign * ring_load * ring_swing / ring_ramp;
        record.time.push_back(t);
        record.clock.push_back(0.35 + 0.35 * std::sin(phase));
        record.current.push_back(i);
    }
    return record;
}

RingPointWindow ring_window(double hold)
{
    RingPointWindow window;
    window.start = 0.4 * ns;
    window.hold = hold;
    window.settle = 0.1 * ns;
    window.ramp = ring_ramp;
    window.swing = ring_swing;
    return window;
}

void ring_point_known()
{
    const RingRecord r = ring_record(ring_hold, 1.0);
    const RingPointResult result = ring_point(r.time, r.clock, r.current, 0.35, ring_window(ring_hold));
    check_near(result.frequency_hz / 1e9, 4.5, 1e-7, "frequency over the hold (GHz)");
    check_near(result.load_f * 1e15, 50.0, 0.05, "load from the ramp (fF)");
    // edges at k/f: 0.444 to 2.667 ns in the hold, 2.889 to 3.778 ns in the ramp
    check(result.hold_cycles == 10, "ten whole cycles in the hold, not " + std::to_string(result.hold_cycles));
    check(result.ramp_cycles == 4, "four whole cycles in the ramp, not " + std::to_string(result.ramp_cycles));
}

void ring_point_sign()
{
    const RingRecord r = ring_record(ring_hold, -1.0);
    check_throws([&] { ring_point(r.time, r.clock, r.current, 0.35, ring_window(ring_hold)); }, "not positive",
                 "a ramp that returns charge gives no load");
}

void ring_point_few_cycles()
{
    const RingRecord r = ring_record(1.6 * ns, 1.0);
    check_throws([&] { ring_point(r.time, r.clock, r.current, 0.35, ring_window(1.6 * ns)); }, "too few whole cycles",
                 "five cycles of hold");
    const RingRecord full = ring_record(ring_hold, 1.0);
    RingPointWindow late = ring_window(ring_hold);
    late.ramp = 2 * ring_ramp;
    check_throws([&] { ring_point(full.time, full.clock, full.current, 0.35, late); }, "before the ramp ends",
                 "record shorter than the ramp");
}

void write_ring_record(const std::string& path, const RingRecord& r)
{
    std::ofstream file(path);
    file << " time  v(clk_i)  i(vctrl)\n";
    char row[128];
    for (size_t i = 0; i < r.time.size(); ++i) {
        std::snprintf(row, sizeof row, " %.12e  %.12e  %.12e \n", r.time[i], r.clock[i], r.current[i]);
        file << row;
    }
}

void cli_ring_point_file()
{
    write_ring_record("measure_ring_point.txt", ring_record(ring_hold, 1.0));
    const std::vector<std::string> args = {"ringpoint", "measure_ring_point.txt", "--signal", "v(clk_i)", "--current",
                                           "i(vctrl)", "--level", "0.35", "--start", "0.4n", "--hold", "2780p",
                                           "--ramp", "1200p", "--swing", "0.03"};
    const ToolRun run = run_tool(args);
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "f_ghz"), 4.5, 1e-7, "f_ghz");
    check_near(figure(run.out, "cload_f") * 1e15, 50.0, 0.05, "cload_f (fF)");
    check_near(figure(run.out, "hold_cycles"), 10, 0, "hold_cycles");

    std::vector<std::string> wrong = args;
    wrong[5] = "i(vdd)";
    expect_file_error(wrong, "measure_ring_point.txt", "i(vdd)");
}

// ---- reader ------------------------------------------------------------------

void reader_scale_per_vector()
{
    const std::string text =
        " time        v(a)        time        i(vdd)\n"
        " 0.0e+00     0.0         0.0e+00     -1.0e-3\n"
        " 1.0e-12     0.5         1.0e-12     -2.0e-3\n"
        " 2.0e-12     0.7         2.0e-12     -3.0e-3\n";
    const Waveform wave = parse_wrdata(text, "inline");
    check(wave.names == std::vector<std::string>{"v(a)", "i(vdd)"}, "names without the repeated scale");
    check(wave.column("a") == Samples{0.0, 0.5, 0.7}, "bare node name finds v(a)");
    check(wave.column("i(vdd)") == Samples{-1e-3, -2e-3, -3e-3}, "current column");

    const std::string disagree =
        " time  v(a)  time  v(b)\n"
        " 0.0   0.0   0.0   0.0\n"
        " 1.0   0.5   1.5   0.5\n";
    check_throws([&] { parse_wrdata(disagree, "inline"); }, "scale columns disagree", "scale columns disagree");

    const std::string backwards =
        " time  v(a)\n"
        " 0.0   0.0\n"
        " 2.0   0.5\n"
        " 1.0   0.5\n";
    check_throws([&] { parse_wrdata(backwards, "inline"); }, "time goes backwards", "time goes backwards");

    check_throws([&] { parse_wrdata(" time v(a)\n 0.0 nan\n 1.0 0.0\n", "inline"); }, "line 2", "nan rejected");
}

// ---- command line ------------------------------------------------------------

void cli_freq_file()
{
    const Trace clock = make_clock(regular_edges(50 * ps, 200 * ps, 40), 100 * ps, 8.1 * ns);
    write_wrdata("measure_clock_5g.txt", clock, "v(clk_i)");
    const ToolRun run = run_tool({"freq", "measure_clock_5g.txt", "--signal", "v(clk_i)", "--level", "0.35"});
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "f_ghz"), 5.0, 1e-6, "f_ghz");
}

void cli_lock_file()
{
    const ClockPair pair = locked_pair({1.5 * ps, -1.5 * ps});
    const Trace ref = make_clock(pair.ref, 2 * ns, pair.stop);
    const Trace div = make_clock(pair.div, 2 * ns, pair.stop);
    write_wrdata("measure_lock_pair.txt", ref, "v(ref)", &div, "v(div)");
    const ToolRun run = run_tool({"lock", "measure_lock_pair.txt", "--ref", "v(ref)", "--div", "v(div)", "--level",
                                  "0.35", "--period", "4n", "--cycles", "20"});
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "lock_pp_ps"), 3.0, 0.01, "lock_pp_ps");
    check_near(figure(run.out, "static_phase_ps"), 12.5, 0.01, "static_phase_ps");
    check_near(figure(run.out, "phase_mean_ps"), 12.5, 0.01, "phase_mean_ps");
}

void cli_ngspice_clock()
{
    // ngspice output of measure_ngspice_clock.cir: REF edges at 509 and
    // 1509 ps, DIV edges 11 and 13 ps later.
    const std::string file = case_file("measure_ngspice_clock.txt");
    ToolRun run = run_tool({"lock", file, "--ref", "ref", "--div", "v(div)", "--level", "0.3", "--period", "1e-9",
                            "--cycles", "2"});
    check(run.status == 0, "lock exit 0");
    check_near(figure(run.out, "lock_pp_ps"), 2.0, 0.01, "lock_pp_ps");
    check_near(figure(run.out, "phase_mean_ps"), 12.0, 0.01, "phase_mean_ps");

    run = run_tool({"freq", file, "--signal", "v(ref)", "--level", "0.3"});
    check(run.status == 0, "freq exit 0");
    check_near(figure(run.out, "f_ghz"), 1.0, 1e-6, "f_ghz");

    run = run_tool({"edges", file, "--signal", "v(ref)", "--level", "0.3"});
    check(run.status == 0, "edges exit 0");
    check(std::count(run.out.begin(), run.out.end(), '\n') == 2, "two REF edges");
    check_near(figure(run.out, "edge") / ps, 509.0, 0.001, "first REF edge (ps)");
}

void cli_missing_file()
{
    expect_file_error({"freq", "measure_no_such_file.txt", "--signal", "v(a)", "--level", "0.35"},
                      "measure_no_such_file.txt", "cannot open file");
}

void cli_no_header()
{
    const std::string file = case_file("measure_noheader.txt");
    expect_file_error({"freq", file, "--signal", "v(ref)", "--level", "0.3"}, file, "no header line");
}

void cli_garbled_number()
{
    const std::string file = case_file("measure_garbled.txt");
    expect_file_error({"freq", file, "--signal", "v(ref)", "--level", "0.3"}, file,
                      "garbled number '3.2000000Oe-11' on line 10");
}

void cli_ragged_row()
{
    const std::string file = case_file("measure_ragged.txt");
    expect_file_error({"freq", file, "--signal", "v(ref)", "--level", "0.3"}, file, "ragged row on line 7");
}

void cli_truncated_line()
{
    const std::string file = case_file("measure_truncated.txt");
    expect_file_error({"freq", file, "--signal", "v(ref)", "--level", "0.3"}, file, "truncated last line");
}

void cli_unknown_vector()
{
    const std::string file = case_file("measure_ngspice_clock.txt");
    expect_file_error({"freq", file, "--signal", "v(nope)", "--level", "0.3"}, file, "no vector 'v(nope)'");
}

void cli_too_few_edges()
{
    const std::string file = case_file("measure_ngspice_clock.txt");
    expect_file_error({"freq", file, "--signal", "v(ref)", "--level", "0.3", "--skip", "1"}, file,
                      "too few rising edges");
    expect_file_error({"freq", file, "--signal", "v(ref)", "--level", "0.9"}, file, "too few rising edges");
}

void cli_window_too_long()
{
    const std::string file = case_file("measure_ngspice_clock.txt");
    expect_file_error({"lock", file, "--ref", "v(ref)", "--div", "v(div)", "--level", "0.3", "--period", "1n",
                       "--cycles", "3"},
                      file, "longer than the record");
    expect_file_error({"spur", file, "--signal", "v(ref)", "--level", "0.3", "--fref", "250meg", "--cycles", "1"},
                      file, "longer than the record");
}

// ---- impulse sensitivity -----------------------------------------------------

// A sine of 0.3 V about 0.2 V at 5 GHz, 2 ps a point. Its ISF is cos(theta)
// with phase 0 at the rising crossing, whatever the amplitude.
Trace sine_wave(double amplitude, double offset, double cycles)
{
    const double period = 200 * ps;
    return sampled(cycles * period, 2 * ps,
                   [&](double t) { return offset + amplitude * std::sin(2 * pi * t / period + 0.4); });
}

void isf_sine_rms()
{
    for (double amplitude : {0.3, 0.05}) {
        const Trace wave = sine_wave(amplitude, 0.2, 12);
        const Cycle cycle = average_cycle(wave.time, wave.value, 0.2, 0.3 * ns, 256);
        const Isf isf = waveform_isf(cycle.value, 20, 0.05);
        check_near(isf.rms, 1 / std::sqrt(2.0), 1e-3, "rms of a sine's ISF, amplitude " + std::to_string(amplitude));
        check_near(isf.dc, 0.0, 1e-3, "dc of a sine's ISF");
        check_near(cycle.period / ps, 200.0, 1e-3, "period (ps)");
    }
}

void isf_sine_sign()
{
    const Trace wave = sine_wave(0.3, 0.2, 12);
    const Cycle cycle = average_cycle(wave.time, wave.value, 0.2, 0.3 * ns, 256);
    const Isf isf = waveform_isf(cycle.value, 20, 0.05);
    check_near(periodic_interpolate(isf.gamma, 0.0), 1.0, 2e-3, "ISF at the rising crossing");
    check_near(periodic_interpolate(isf.gamma, pi), -1.0, 2e-3, "ISF at the falling crossing");
    check_near(periodic_interpolate(isf.gamma, pi / 2), 0.0, 2e-3, "ISF at the crest");
}

// A square-ish wave settles on its rails, where f' and f'' both vanish. The
// floor keeps the ISF there small instead of growing without bound.
void isf_floor_on_rails()
{
    const double period = 200 * ps;
    const Trace wave = sampled(12 * period, 1 * ps, [&](double t) {
        return 0.35 + 0.35 * std::tanh(4 * std::sin(2 * pi * t / period));
    });
    const Cycle cycle = average_cycle(wave.time, wave.value, 0.35, 0.3 * ns, 256);
    const Isf isf = waveform_isf(cycle.value, 40, 0.05);
    check(periodic_interpolate(isf.gamma, pi / 2) < 0.05, "ISF on the upper rail is small");
    check(periodic_interpolate(isf.gamma, 0.0) > 0.1, "ISF on the rising edge is positive");
    check(isf.rms < 1 / std::sqrt(2.0), "rms below a sine's");
}

// Kicks at three phases advance the kicked run by 0.02, 0.05 and -0.01 rad.
void isf_kick_shifts()
{
    const double period = 200 * ps;
    const Samples reference = regular_edges(100 * ps, period, 40);
    const Samples kick_times{1.03 * ns, 2.06 * ns, 3.15 * ns};
    const Samples shift{0.02, 0.05, -0.01};
    Samples kicked = reference;
    for (size_t i = 0; i < kick_times.size(); ++i)
        for (double& edge : kicked)
            if (edge > kick_times[i] + period)
                edge -= shift[i] / (2 * pi) * period;

    const Kicks kicks = kick_shifts(reference, kicked, kick_times, period);
    check(kicks.shift.size() == 3, "three kicks");
    if (kicks.shift.size() == 3) {
        for (size_t i = 0; i < 3; ++i) {
            check_near(kicks.shift[i], shift[i], 1e-9, "shift of kick " + std::to_string(i + 1) + " (rad)");
        }
        check_near(kicks.phase[0], 2 * pi * 0.65, 1e-9, "phase of kick 1 (rad)");
        check_near(kicks.phase[2], 2 * pi * 0.25, 1e-9, "phase of kick 3 (rad)");
    }
    check_throws([&] { kick_shifts(reference, kicked, Samples{1.03 * ns, 1.10 * ns, 2.0 * ns}, period); },
                 "no settled edge", "kicks closer than the settling time");
}

// ---- phase noise -------------------------------------------------------------

NoiseState one_node_state(double sensitivity, const std::string& device, DeviceDensity density)
{
    NoiseState state;
    state.sensitivity = {sensitivity};
    state.nodes.resize(1);
    state.nodes[0][device] = density;
    return state;
}

// L(f) = s^2 S / (2 (2 pi f)^2) for a white source of S A^2/Hz on a node of
// constant sensitivity s rad/C.
void pn_thermal_known()
{
    const double s = 2e13, density = 1e-23, f = 1e6;
    std::vector<NoiseState> states;
    for (int j = 0; j < 16; ++j)
        states.push_back(one_node_state(j % 2 ? s : -s, "mn", {density, 0.0, 0.0}));
    const PhaseNoise noise = phase_noise(states, 1e6, 1e7);
    const double expected = s * s * density / (2 * std::pow(2 * pi * f, 2));
    check_near(noise.ssb(f) / expected, 1.0, 1e-12, "thermal L(1 MHz) against s^2 S / 2 w^2");
    check_near(noise.ssb(2 * f) / noise.ssb(f), 0.25, 1e-12, "thermal slope 1/f^2");
}

// A flicker source under a sensitivity of mean zero is not converted, one
// under a constant sensitivity is, with the device's slope added to 1/f^2.
void pn_flicker_known()
{
    const double s = 2e13, flicker = 4e-21, f = 1e6;
    std::vector<NoiseState> cancelling, constant;
    for (int j = 0; j < 16; ++j) {
        const double c = std::cos(2 * pi * j / 16);
        cancelling.push_back(one_node_state(s * c, "mn", {0.0, flicker, flicker / 10}));
        constant.push_back(one_node_state(s, "mn", {0.0, flicker, flicker / 10}));
    }
    check(phase_noise(cancelling, 1e6, 1e7).ssb(f) < 1e-12 * phase_noise(constant, 1e6, 1e7).ssb(f),
          "flicker under a zero-mean ISF is not converted");
    const PhaseNoise noise = phase_noise(constant, 1e6, 1e7);
    check_near(noise.slope, 1.0, 1e-12, "flicker slope of the device");
    check_near(noise.ssb(f) / (s * s * flicker / (2 * std::pow(2 * pi * f, 2))), 1.0, 1e-12, "flicker L(1 MHz)");
    check_near(noise.ssb(10 * f) / noise.ssb(f), 1e-3, 1e-15, "flicker slope 1/f^3");
}

// A pull-down active only where the ISF is negative and a pull-up only where
// it is positive are independent, so their upconverted flicker adds in power
// and does not cancel.
void pn_flicker_devices_add()
{
    const double s = 2e13, flicker = 4e-21;
    std::vector<NoiseState> states;
    double mean_up = 0.0;
    for (int j = 0; j < 16; ++j) {
        const double c = std::cos(2 * pi * (j + 0.5) / 16);
        NoiseState state;
        state.sensitivity = {s * c};
        state.nodes.resize(1);
        state.nodes[0]["mp"] = {0.0, c > 0 ? flicker : 0.0, c > 0 ? flicker / 10 : 0.0};
        state.nodes[0]["mn"] = {0.0, c < 0 ? flicker : 0.0, c < 0 ? flicker / 10 : 0.0};
        mean_up += c > 0 ? s * c * std::sqrt(flicker) / 16 : 0.0;
        states.push_back(state);
    }
    const double expected = 2 * mean_up * mean_up / (2 * std::pow(2 * pi * 1e6, 2));
    check_near(phase_noise(states, 1e6, 1e7).ssb(1e6) / expected, 1.0, 1e-12, "two devices add in power");
}

// ---- waveform against kicks --------------------------------------------------

// Device a is taken from the kicks (3 > 1.1 x 1), b from the waveform, which
// is larger, and c from the waveform, since 2.125 lies within 10% of 2.
void estimate_device_choice()
{
    const TermParts waveform{{1.0, 1.0}, {4.0, 4.0}, {2.0, 2.0}};
    const TermParts kicks{{3.0, 3.0}, {1.0, 1.0}, {2.125, 2.125}};
    const TermChoice term = choose_term(waveform, kicks, 0.10);
    check(term.waveform == 7.0, "waveform total 7");
    check(term.kicks == 6.125, "kicks total 6.125");
    check(term.taken == 9.0, "taken 3 + 4 + 2 = 9");
    check_near(term.kicks_share, 1.0 / 3.0, 1e-15, "share from the kicks");
    check_near(term.ratio(), 6.125 / 7.0, 1e-15, "kicks over waveform");
}

// Both devices lie within 10% or are taken from the kicks, yet the kicks'
// total is 30% above the waveform's, so the term takes the kicks' total.
void estimate_term_floor()
{
    const TermParts waveform{{1.0, 0.5}, {1.0, 0.5}};
    const TermParts kicks{{1.09375, 0.25}, {1.5, 0.75}};
    const TermChoice term = choose_term(waveform, kicks, 0.10);
    check(term.taken == 2.59375, "taken is the kicks' total");
    check(term.taken_high == 1.0, "upper frequency follows the kicks");
    check(term.kicks_share == 1.0, "all of it from the kicks");

    const TermChoice apart = choose_term({{2.0, 2.0}}, {{1.0, 1.0}}, 0.10);
    check(apart.taken == 2.0 && apart.kicks_share == 0.0, "the larger waveform is kept");
}

// Exactly 10% apart is still agreement, so the waveform is kept.
void estimate_tolerance_edge()
{
    const TermChoice edge = choose_term({{1.0, 1.0}}, {{1.1, 1.1}}, 0.10);
    check(edge.taken == 1.0 && edge.kicks_share == 0.0, "1.1 against 1 keeps the waveform");
    const TermChoice above = choose_term({{1.0, 1.0}}, {{1.125, 1.125}}, 0.10);
    check(above.taken == 1.125 && above.kicks_share == 1.0, "1.125 against 1 takes the kicks");
    const TermChoice zero = choose_term({{0.0, 0.0}}, {{0.0, 0.0}}, 0.10);
    check(zero.taken == 0.0 && zero.ratio() == 1.0, "two silent estimates agree");
    check_throws([] { choose_term({{1.0, 1.0}}, {{-1.0, 1.0}}, 0.10); }, "negative", "a negative part");
    check_throws([] { choose_term({{1.0, 1.0}}, {}, 0.10); }, "same devices", "devices that differ");
}

// Thermal comes from mp's waveform part and mn's kicks, flicker from mn's
// kicks (slope 2) and mp's waveform (slope 1), and a device that only one
// estimate holds counts as silent in the other.
void estimate_phase_noise()
{
    const double scale = 4 * pi * pi;
    DeviceParts waveform, kicks;
    waveform["mn"] = {1.0, 1.0, 0.1};
    waveform["mp"] = {2.0, 2.0, 0.2};
    kicks["mn"] = {4.0, 3.0, 0.03};
    kicks["mp"] = {1.0, 1.0, 0.1};
    kicks["rs"] = {0.5, 0.0, 0.0};
    const NoiseChoice choice = larger_estimate(waveform, kicks, 1e6, 1e7, 0.10);
    check_near(choice.noise.thermal * scale, 4.0 + 2.0 + 0.5, 1e-12, "thermal from the larger parts");
    check_near(choice.noise.flicker * scale, 3.0 + 2.0, 1e-12, "flicker at 1 MHz from the larger parts");
    check_near(choice.noise.slope, std::log10(5.0 / 0.23), 1e-12, "slope of the parts taken");
    check_near(choice.noise.f_ref, 1e6, 0.0, "flicker referred to the lower frequency");
    check_near(choice.thermal.kicks_share, 4.5 / 6.5, 1e-15, "thermal share from the kicks");
    check_near(choice.flicker.kicks_share, 0.6, 1e-15, "flicker share from the kicks");

    const PhaseNoise alone = phase_noise(waveform, 1e6, 1e7);
    check_near(alone.thermal * scale, 3.0, 1e-12, "waveform thermal alone");
    check_near(alone.slope, 1.0, 1e-12, "waveform slope alone");
}

// FoM = L - 20 log(f0 / df) + 10 log(P / 1 mW)
void pn_figure_of_merit()
{
    check_near(figure_of_merit(-90.0, 1e6, 5e9, 0.5e-3), -90.0 - 73.9794000867 - 3.0102999566, 1e-9,
               "FoM at -90 dBc/Hz, 5 GHz, 0.5 mW");
}

// ---- loop and jitter ---------------------------------------------------------

// L(f) = a / f^2 through |1 - H|^2 = f^2 / (f^2 + fc^2) integrates to
// sigma_phi^2 = (2 a / fc) (atan(f2 / fc) - atan(f1 / fc)).
void jitter_first_order_highpass()
{
    const double a = 1e3, fc = 8e6, f0 = 5e9, f1 = 10e3, f2 = 125e6;
    const double sigma = integrated_jitter([&](double f) { return a / (f * f); },
                                           [&](double f) { return f * f / (f * f + fc * fc); }, f0, f1, f2);
    const double expected = std::sqrt(2 * a / fc * (std::atan(f2 / fc) - std::atan(f1 / fc))) / (2 * pi * f0);
    check_near(sigma / expected, 1.0, 1e-6, "jitter against the closed form");
    check_near(expected / ps, 0.6176, 1e-3, "closed form (ps)");
}

// With C1, R3 and C3 left out, G = K (R2 + 1/(s C2)) / s exp(-s T).
void loop_open_loop_known()
{
    Loop loop;
    loop.gain = 13500;
    loop.r2 = 3.7e3;
    loop.c2 = 31e-12;
    loop.delay = 2e-9;
    const double f = 8e6, w = 2 * pi * f;
    const std::complex<double> s(0.0, w);
    const std::complex<double> expected = loop.gain * (loop.r2 + 1.0 / (s * loop.c2)) / s * std::exp(-s * loop.delay);
    const std::complex<double> g = loop.open_loop(f);
    check_near(std::abs(g) / std::abs(expected), 1.0, 1e-12, "|G| at 8 MHz");
    check_near(std::arg(g), std::arg(expected), 1e-12, "phase of G at 8 MHz");
    check(std::arg(g) < -pi / 2, "delay and integrator lag");
    check_near(loop.highpass(1e3), 0.0, 1e-6, "|1 - H|^2 deep inside the loop");
    check_near(loop.highpass(1e10), 1.0, 1e-3, "|1 - H|^2 far outside the loop");
    const Loop plan = plan_loop(1.0, 1.0);
    check(plan.crossover() > 5e6 && plan.crossover() < 12e6, "the plan's loop crosses over inside 5 to 12 MHz");
}

// ---- noise files -------------------------------------------------------------

void noise_file_devices()
{
    const std::string file = case_file("noise_state.txt");
    const NoiseFile noise = read_noise_file(file);
    check_near(noise.f_low, 1e6, 1e-3, "lower frequency");
    check_near(noise.f_high, 1e7, 1e-3, "upper frequency");
    check(noise.devices.count("nmn") == 1 && noise.devices.count("nmp") == 1, "both devices found");
    check(noise.devices.size() == 2, "sources of a device are not taken as devices");
    if (noise.devices.count("nmn")) {
        const DeviceDensity& n = noise.devices.at("nmn");
        check(n.flicker_low > 0.0 && n.thermal > 0.0, "flicker and thermal present");
        check_near(n.flicker_low / n.flicker_high, 10.0, 0.5, "flicker falls as 1/f");
    }
}

// Files for the ringnoise command: one node "a", 16 states, two kicks at
// 1.03 and 1.44 ns, each of which advances the kicked run by kick_shift rad.
// The last state's noise file is garbled when asked.
void write_ring_noise_case(const std::string& garble, double kick_shift = 0.0)
{
    const double period = 200 * ps;
    const Trace wave = sampled(20 * period, 1 * ps, [&](double t) { return 0.35 + 0.3 * std::sin(2 * pi * t / period); });
    const Trace kicked = sampled(20 * period, 1 * ps, [&](double t) {
        const int before = (t > 1.03 * ns) + (t > 1.44 * ns);
        return 0.35 + 0.3 * std::sin(2 * pi * t / period + before * kick_shift);
    });
    Trace current = wave;
    for (double& i : current.value)
        i = -1e-3;
    write_wrdata("noise_reference.txt", wave, "v(a)", &current, "i(vddring)");
    write_wrdata("noise_kicked.txt", kicked, "v(a)", &current, "i(vddring)");
    std::system("mkdir -p noise_case");
    const std::string source = read_text(case_file("noise_state.txt"));
    for (int j = 0; j < 16; ++j) {
        std::ofstream(("noise_case/s" + std::to_string(j) + "_a.txt").c_str()) << (j == 15 ? garble : "") + source;
        std::ofstream(("noise_case/s" + std::to_string(j) + "_a_cap.txt").c_str())
            << " frequency cap\n 5e8 25e-15\n 5e9 20e-15\n";
        std::ofstream(("noise_case/s" + std::to_string(j) + "_vctrl_cap.txt").c_str())
            << " frequency cap\n 1e6 " << (j < 8 ? 40e-15 : 60e-15) << "\n 1e7 30e-15\n";
    }
}

std::vector<std::string> ring_noise_args()
{
    return {"ringnoise", "noise_reference.txt", "--nodes", "a", "--level", "0.35", "--start", "0.1n",
            "--count", "16", "--noise", "noise_case", "--kicked", "noise_kicked.txt", "--kick-first", "1.03n",
            "--kick-spacing", "0.41n", "--kick-count", "2", "--kick-charge", "0.5f", "--supply", "i(vddring)",
            "--vdd", "0.7", "--rscale", "1", "--cscale", "1"};
}

void cli_ring_noise_file()
{
    write_ring_noise_case("");
    const ToolRun run = run_tool(ring_noise_args());
    check(run.status == 0, "exit status 0");
    check_near(figure(run.out, "ring_f0_ghz"), 5.0, 1e-4, "carrier (GHz)");
    check_near(figure(run.out, "ring_power_mw"), 0.7, 1e-4, "power (mW)");
    check_near(figure(run.out, "ring_vctrl_load_ff"), 50.0, 1e-6, "load on vctrl, mean over states (fF)");
    check_near(figure(run.out, "ring_isf_rms"), 1 / std::sqrt(2.0), 2e-3, "ISF rms of the sine node");
    check_near(figure(run.out, "ring_isf_rms_kicks"), 0.0, 1e-9, "no shift without kicks");
    check(figure(run.out, "ring_jitter_ps") > 0.0, "jitter printed");
    check(figure(run.out, "ring_pn_thermal_1mhz_dbc") == figure(run.out, "ring_pn_thermal_1mhz_waveform_dbc"),
          "silent kicks leave the waveform's thermal term");
    check(figure(run.out, "ring_pn_thermal_kicks_share") == 0.0, "nothing taken from silent kicks");
    check(figure(run.out, "ring_pn_thermal_kicks_over_waveform") == 0.0, "silent kicks over the waveform");
}

// Kicks of 0.5 fC that advance the sine by 0.1 rad each give 2e14 rad/C at
// every phase, above the sine's own ISF of at most 1 / (0.3 V x 20 fF), so
// both terms come from the kicks, and the flicker term, which a sine's ISF
// does not convert, from the kicks alone.
void cli_ring_noise_kicks_taken()
{
    write_ring_noise_case("", 0.1);
    const ToolRun run = run_tool(ring_noise_args());
    check(run.status == 0, "exit status 0");
    check(figure(run.out, "ring_pn_thermal_1mhz_dbc") == figure(run.out, "ring_pn_thermal_1mhz_kicks_dbc"),
          "thermal term from the kicks");
    check(figure(run.out, "ring_pn_flicker_1mhz_dbc") == figure(run.out, "ring_pn_flicker_1mhz_kicks_dbc"),
          "flicker term from the kicks");
    check(figure(run.out, "ring_pn_thermal_kicks_share") == 1.0, "thermal share from the kicks");
    check(figure(run.out, "ring_pn_flicker_kicks_share") == 1.0, "flicker share from the kicks");
    check(figure(run.out, "ring_pn_thermal_kicks_over_waveform") > 1.1, "kicks more than 10% above");
    check(figure(run.out, "ring_flicker_slope") == figure(run.out, "ring_flicker_slope_kicks"), "slope of the kicks");
    check(figure(run.out, "ring_jitter_ps") == figure(run.out, "ring_jitter_kicks_ps"), "jitter of the kicks");

    // L(1 MHz) = s^2 S / (2 (2 pi f)^2) with s = 2e14 rad/C and the thermal
    // densities of both devices in the case's noise file
    const NoiseFile noise = read_noise_file(case_file("noise_state.txt"));
    double density = 0.0;
    for (const auto& entry : noise.devices)
        density += entry.second.thermal;
    const double s = 0.1 / 0.5e-15;
    const double expected = 10 * std::log10(s * s * density / (2 * std::pow(2 * pi * 1e6, 2)));
    check_near(figure(run.out, "ring_pn_thermal_1mhz_dbc"), expected, 0.02, "thermal L(1 MHz) of the kicks (dBc/Hz)");
}

void cli_ring_noise_garbled()
{
    write_ring_noise_case(" frequency onoise_mn\n 1e6 4.2e-12\n 1e7 x\n");
    const ToolRun run = run_tool(ring_noise_args());
    check(run.status != 0, "non-zero exit");
    check(run.out.empty(), "no figure on stdout");
    check(run.err.find("noise_case/s15_a.txt: garbled number 'x'") != std::string::npos, "message names the noise file");
}

void cli_ring_noise_missing()
{
    write_ring_noise_case("");
    std::remove("noise_case/s15_a.txt");
    const ToolRun run = run_tool(ring_noise_args());
    check(run.status != 0, "non-zero exit");
    check(run.out.empty(), "no figure on stdout");
    check(run.err.find("noise_case/s15_a.txt: cannot open file") != std::string::npos, "message names the file");
}

// ---- quadrature --------------------------------------------------------------

// Four clocks at 5 GHz whose q, ib and qb edges sit at the given offsets from
// i, in degrees, with an optional 1 ps cycle-to-cycle wobble on q.
std::array<Trace, 4> quad_clocks(const std::array<double, 3>& offsets_deg, double wobble = 0.0)
{
    const double period = 200 * ps;
    std::array<Samples, 4> rising;
    for (int k = 0; k < 14; ++k) {
        const double base = 100 * ps + period * k;
        rising[0].push_back(base);
        for (int p = 1; p < 4; ++p)
            rising[static_cast<size_t>(p)].push_back(base + period * offsets_deg[static_cast<size_t>(p) - 1] / 360 +
                                                     (p == 1 ? wobble * ((k % 2) ? 1 : -1) : 0.0));
    }
    std::array<Trace, 4> traces;
    for (size_t p = 0; p < 4; ++p)
        traces[p] = make_clock(rising[p], 100 * ps, 3.0 * ns);
    return traces;
}

std::array<Samples, 4> quad_edges(const std::array<Trace, 4>& traces)
{
    std::array<Samples, 4> edges;
    for (size_t p = 0; p < 4; ++p)
        edges[p] = rising_edges(traces[p].time, traces[p].value, 0.35);
    return edges;
}

void iq_known_spacing()
{
    // q 2 deg late, ib on time, qb 1 deg early: errors +2, -2, -1, +1
    const auto result = quadrature(quad_edges(quad_clocks({92.0, 180.0, 269.0})), 1 * ns, 6);
    check_near(result.error_deg[0], 2.0, 1e-6, "i to q (deg)");
    check_near(result.error_deg[1], -2.0, 1e-6, "q to ib (deg)");
    check_near(result.error_deg[2], -1.0, 1e-6, "ib to qb (deg)");
    check_near(result.error_deg[3], 1.0, 1e-6, "qb to i (deg)");
    check_near(result.worst_deg, 2.0, 1e-6, "worst (deg)");
    check(result.worst_quadrant == 1, "a tie goes to the first quadrant");
    check_near(1 / result.period * 1e-9, 5.0, 1e-9, "frequency (GHz)");
}

void iq_worst_both_orders()
{
    // errors 0, -1, -2, +3
    auto result = quadrature(quad_edges(quad_clocks({90.0, 179.0, 267.0})), 1 * ns, 4);
    check_near(result.worst_deg, 3.0, 1e-6, "largest error last (deg)");
    check(result.worst_quadrant == 4, "quadrant 4 holds it");
    check_near(result.error_deg[3], 3.0, 1e-6, "qb to i is long (deg)");

    // errors +3, -2, -1, 0
    result = quadrature(quad_edges(quad_clocks({93.0, 181.0, 270.0})), 1 * ns, 4);
    check_near(result.worst_deg, 3.0, 1e-6, "largest error first (deg)");
    check(result.worst_quadrant == 1, "quadrant 1 holds it");
    check_near(result.error_deg[1], -2.0, 1e-6, "q to ib is short (deg)");
}

void iq_average_cycles()
{
    // +-1 ps on q alternating is +-1.8 deg a cycle and averages out over an
    // even count of cycles
    const auto result = quadrature(quad_edges(quad_clocks({90.0, 180.0, 270.0}, 1 * ps)), 1 * ns, 4);
    check_near(result.worst_deg, 0.0, 1e-6, "wobble averages to zero (deg)");
    const auto odd = quadrature(quad_edges(quad_clocks({90.0, 180.0, 270.0}, 1 * ps)), 1 * ns, 5);
    check_near(odd.worst_deg, 1.8 / 5, 1e-6, "odd count keeps one cycle's wobble (deg)");
}

void iq_swapped_phases()
{
    // q and qb swapped: the sequence runs backwards and must fail
    check_throws([] { quadrature(quad_edges(quad_clocks({270.0, 180.0, 90.0})), 1 * ns, 4); }, "comes before",
                 "swapped q and qb");
}

void iq_too_few_cycles()
{
    const auto edges = quad_edges(quad_clocks({90.0, 180.0, 270.0}));
    check_throws([&] { quadrature(edges, 2.2 * ns, 4); }, "too few whole cycles", "start too late");
    check_throws([&] { quadrature(edges, 0.0, 3); }, "at least four cycles", "three cycles refused");
    std::array<Samples, 4> missing = edges;
    missing[2].clear();
    check_throws([&] { quadrature(missing, 1 * ns, 4); }, "0 rising edges of ib", "ib without edges");
}

void write_quad_file(const std::string& path, const std::array<Trace, 4>& traces, bool with_qb)
{
    std::ofstream file(path);
    file << " time  v(clk_i)  v(clk_q)  v(clk_ib)" << (with_qb ? "  v(clk_qb)" : "") << '\n';
    char row[64];
    for (size_t j = 0; j < traces[0].time.size(); ++j) {
        const double t = traces[0].time[j];
        std::snprintf(row, sizeof row, " %.12e", t);
        file << row;
        for (size_t p = 0; p < (with_qb ? 4u : 3u); ++p) {
            std::snprintf(row, sizeof row, "  %.12e", interpolate(traces[p].time, traces[p].value, t));
            file << row;
        }
        file << '\n';
    }
}

void cli_iq_file()
{
    // The file is sampled on the i trace's grid, so the other corners are
    // cut and a small interpolation error is allowed.
    write_quad_file("measure_iq.txt", quad_clocks({91.0, 181.0, 270.0}), true);
    const ToolRun run = run_tool({"iq", "measure_iq.txt", "--signals", "clk_i,clk_q,clk_ib,clk_qb", "--level", "0.35",
                                  "--start", "1n", "--cycles", "5"});
    check(run.status == 0, "exit status 0");
    check_near(figure(run.out, "iq_i_q_error_deg"), 1.0, 0.05, "i to q (deg)");
    check_near(figure(run.out, "iq_ib_qb_error_deg"), -1.0, 0.05, "ib to qb (deg)");
    check_near(figure(run.out, "iq_error_deg"), 1.0, 0.05, "worst (deg)");
    check_near(figure(run.out, "iq_f_ghz"), 5.0, 1e-3, "frequency (GHz)");
}

void cli_iq_missing_signal()
{
    write_quad_file("measure_iq_three.txt", quad_clocks({90.0, 180.0, 270.0}), false);
    const ToolRun run = run_tool({"iq", "measure_iq_three.txt", "--signals", "clk_i,clk_q,clk_ib,clk_qb", "--level",
                                  "0.35", "--start", "1n", "--cycles", "4"});
    check(run.status != 0, "non-zero exit");
    check(run.out.empty(), "no figure on stdout");
    check(run.err.find("clk_qb") != std::string::npos, "message names the missing signal");
}

// ---- mismatch ----------------------------------------------------------------

const std::set<std::string> mismatch_cells{"ring", "buf"};

std::string mismatch_netlist()
{
    return read_text(case_file("mismatch_cells.sp"));
}

size_t occurrences(const std::string& text, const std::string& word)
{
    size_t count = 0;
    for (size_t at = text.find(word); at != std::string::npos; at = text.find(word, at + 1))
        ++count;
    return count;
}

void normal_source_moments()
{
    NormalSource source(7);
    const int n = 200000;
    double sum = 0.0, square = 0.0;
    int inside = 0;
    for (int i = 0; i < n; ++i) {
        const double x = source.next();
        sum += x;
        square += x * x;
        inside += std::fabs(x) < 1.0;
    }
    check_near(sum / n, 0.0, 0.01, "mean");
    check_near(std::sqrt(square / n), 1.0, 0.01, "standard deviation");
    check_near(static_cast<double>(inside) / n, 0.6827, 0.005, "share within one sigma");

    // first draws of seed 1, fixed by std::mt19937_64, so any library agrees
    NormalSource first(1);
    NormalSource again(1);
    for (int i = 0; i < 8; ++i)
        check(first.next() == again.next(), "seed 1 repeats, draw " + std::to_string(i));
}

void mismatch_same_seed()
{
    const auto a = apply_mismatch(mismatch_netlist(), mismatch_cells, 3, 0.015);
    const auto b = apply_mismatch(mismatch_netlist(), mismatch_cells, 3, 0.015);
    check(a.netlist == b.netlist, "same seed gives the same netlist");
    check(!a.draws.empty(), "devices drawn");
}

void mismatch_seeds_differ()
{
    const auto a = apply_mismatch(mismatch_netlist(), mismatch_cells, 3, 0.015);
    const auto b = apply_mismatch(mismatch_netlist(), mismatch_cells, 4, 0.015);
    check(a.netlist != b.netlist, "seeds 3 and 4 differ");
    check(a.draws.size() == b.draws.size(), "same devices");
    int same = 0;
    for (size_t i = 0; i < a.draws.size(); ++i)
        same += a.draws[i].delvtrand == b.draws[i].delvtrand;
    check(same == 0, "no device keeps its value");
}

void mismatch_one_per_device()
{
    const std::string source = mismatch_netlist();
    const auto result = apply_mismatch(source, mismatch_cells, 5, 0.015);
    check(result.draws.size() == 6, "six devices in ring and buf");
    check(occurrences(result.netlist, "delvtrand=") == 6, "six values in the netlist");
    for (const auto& device : {"Nn1 ", "Np1 ", "Nn2 ", "Np2 ", "Nbn ", "Nbp "}) {
        const size_t at = result.netlist.find(std::string("\n") + device);
        const size_t end = result.netlist.find('\n', at + 1);
        check(at != std::string::npos && occurrences(result.netlist.substr(at, end - at), "delvtrand=") == 1,
              std::string("one value on ") + device);
    }
    check(result.netlist.find("Nk1 a b vss vss nmos_rvt l=20n nfin=2\n") != std::string::npos,
          "device outside the listed cells untouched");
    check(result.netlist.find("$ wide, for matching") != std::string::npos, "inline comment kept");
    check(result.draws[1].nfin == 12, "nfin from a continuation line");
    const size_t lines_in = static_cast<size_t>(std::count(source.begin(), source.end(), '\n'));
    check(static_cast<size_t>(std::count(result.netlist.begin(), result.netlist.end(), '\n')) == lines_in,
          "no line added or lost");
    const auto zero = apply_mismatch(source, mismatch_cells, 5, 0.0);
    for (const auto& draw : zero.draws)
        check(draw.delvtrand == 0.0, "sigma 0 gives 0 on " + draw.device);
}

void mismatch_sigma_root_nfin()
{
    // 2000 devices of one fin and 2000 of sixteen
    std::string netlist = ".subckt ring a b vdd vss\n";
    for (int i = 0; i < 2000; ++i) {
        netlist += "Nf" + std::to_string(i) + " a b vss vss nmos_rvt l=20n nfin=1\n";
        netlist += "Ns" + std::to_string(i) + " a b vss vss nmos_rvt l=20n nfin=16\n";
    }
    netlist += ".ends ring\n";
    const auto result = apply_mismatch(netlist, {"ring"}, 11, 0.015);
    double one = 0.0, sixteen = 0.0;
    for (const auto& draw : result.draws)
        (draw.nfin == 1 ? one : sixteen) += draw.delvtrand * draw.delvtrand / 2000;
    check_near(std::sqrt(one) * 1e3, 15.0, 0.6, "sigma of one fin (mV)");
    check_near(std::sqrt(sixteen) * 1e3, 3.75, 0.15, "sigma of sixteen fins (mV)");
}

void mismatch_faults()
{
    const std::string good = mismatch_netlist();
    std::string no_nfin = good;
    no_nfin.replace(no_nfin.find("nfin=4"), 6, "w=40n");
    check_throws([&] { apply_mismatch(no_nfin, mismatch_cells, 1, 0.015); }, "has no nfin", "device without nfin");

    std::string garbled = good;
    garbled.replace(garbled.find("nfin=4"), 6, "nfin=4x");
    check_throws([&] { apply_mismatch(garbled, mismatch_cells, 1, 0.015); }, "garbled nfin", "garbled nfin");

    std::string short_line = good;
    short_line.insert(short_line.find(".ends buf"), "Nbroken out in\n");
    check_throws([&] { apply_mismatch(short_line, mismatch_cells, 1, 0.015); }, "garbled device line",
                 "short device line");

    std::string twice = good;
    twice.replace(twice.find("nfin=4"), 6, "nfin=4 delvtrand=0.01");
    check_throws([&] { apply_mismatch(twice, mismatch_cells, 1, 0.015); }, "already has delvtrand",
                 "device already drawn");

    check_throws([&] { apply_mismatch(good, {"ring", "buf", "nocell"}, 1, 0.015); }, "no subcircuit nocell",
                 "listed cell missing");

    std::string nested = good;
    nested.insert(nested.find(".ends ring"), "Xinner a b vdd vss keep\n");
    check_throws([&] { apply_mismatch(nested, mismatch_cells, 1, 0.015); }, "share", "nested instance");
}

void cli_mismatch_file()
{
    const std::vector<std::string> args{"mismatch", case_file("mismatch_cells.sp"), "--out", "mismatch_out.sp",
                                        "--cells", "ring,buf", "--seed", "9", "--sigma", "15m"};
    ToolRun run = run_tool(args);
    check(run.status == 0, "exit status 0");
    check_near(figure(run.out, "devices"), 6, 0, "devices");
    const std::string first = read_text("mismatch_out.sp");
    run = run_tool(args);
    check(read_text("mismatch_out.sp") == first, "same file from the same seed");
    check(first == apply_mismatch(mismatch_netlist(), mismatch_cells, 9, 0.015).netlist, "tool matches library");

    run = run_tool({"mismatch", "mismatch_no_such.sp", "--out", "mismatch_out.sp", "--cells", "ring", "--seed", "1",
                    "--sigma", "15m"});
    check(run.status != 0 && run.out.empty(), "missing netlist fails");
}

// ---- calibration codes -------------------------------------------------------
// Each frequency is given half a count above a whole count of 15.625 MHz, so
// that the floor is plain. With 2T = 32 N, e = 2T - low - high.

ToolRun run_codes(long low, long high, int ratio)
{
    auto hz = [](long count) { return std::to_string((count + 0.5) * 15.625e6); };
    return run_tool({"codes", "--f-low", hz(low), "--f-high", hz(high), "--ratio", std::to_string(ratio)});
}

void expect_codes(long low, long high, int ratio, const std::map<std::string, double>& expected)
{
    const ToolRun run = run_codes(low, high, ratio);
    check(run.status == 0, "exit 0");
    for (const auto& [name, value] : expected)
        check_near(figure(run.out, name), value, 1e-9, name);
}

void codes_known_counts()
{
    // N = 19, e = 608 - 576 = 32, d = 50: trim round(1512000 x 19 / (28300 x 50))
    // = round(20.30) less 13, code 32 + round(16 x 32 / 50) = 32 + round(10.24)
    expect_codes(263, 313, 19,
                 {{"count_low", 263}, {"count_high", 313}, {"difference", 50}, {"line_error", 32}, {"trim", 7},
                  {"preset_code", 42}, {"preset_frac", 0.65625}, {"in_window", 1}, {"keeps_band", 0}});
    // the same line with the target below mid, N = 17: e = 544 - 576 = -32,
    // trim round(18.17) less 13
    expect_codes(263, 313, 17, {{"line_error", -32}, {"preset_code", 22}, {"trim", 5}});
}

void codes_count_floor()
{
    // 4.25 GHz is exactly 272 counts, one hertz less is 271
    ToolRun run = run_tool({"codes", "--f-low", "4.25e9", "--f-high", "4.8g", "--ratio", "18"});
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "count_low"), 272, 0, "count at a whole count");
    check_near(figure(run.out, "count_high"), 307, 0, "4.8 GHz is 307.2 counts");
    run = run_tool({"codes", "--f-low", "4249999999", "--f-high", "4.8g", "--ratio", "18"});
    check_near(figure(run.out, "count_low"), 271, 0, "count just below a whole count");
}

void codes_trim_rounding()
{
    // x = 1512000 N / (28300 d): 22.496 at N = 16 and d = 38 rounds down,
    // 17.502 at N = 19 and d = 58 rounds up
    expect_codes(237, 275, 16, {{"trim", 9}, {"preset_code", 32}});
    expect_codes(275, 333, 19, {{"trim", 5}, {"preset_code", 32}});
    // beyond both ends of the trim
    expect_codes(240, 250, 20, {{"trim", 15}});
    expect_codes(200, 400, 16, {{"trim", 0}});
}

void codes_preset_rounding()
{
    // 16 x 32 / 60 = 8.53 rounds away from mid either side, 16 x 32 / 62 = 8.26 toward it
    expect_codes(258, 318, 19, {{"line_error", 32}, {"preset_code", 41}});
    expect_codes(290, 350, 19, {{"line_error", -32}, {"preset_code", 23}});
    expect_codes(257, 319, 19, {{"line_error", 32}, {"preset_code", 40}});
    expect_codes(289, 351, 19, {{"line_error", -32}, {"preset_code", 24}});
}

void codes_middle_half_edge()
{
    // 7 |e| <= 4 d with |e| = 32: d = 56 keeps the band, d = 54 does not
    expect_codes(260, 316, 19, {{"line_error", 32}, {"keeps_band", 1}, {"preset_code", 41}});
    expect_codes(261, 315, 19, {{"line_error", 32}, {"keeps_band", 0}, {"preset_code", 41}});
    expect_codes(292, 348, 19, {{"line_error", -32}, {"keeps_band", 1}, {"preset_code", 23}});
    expect_codes(293, 347, 19, {{"line_error", -32}, {"keeps_band", 0}, {"preset_code", 23}});
}

void codes_window_edge()
{
    // 7 |e| + 45 <= 8 d with |e| = 32: d = 34 reaches, d = 32 does not
    expect_codes(271, 305, 18, {{"line_error", 0}, {"in_window", 1}});
    expect_codes(271, 305, 19, {{"line_error", 32}, {"in_window", 1}, {"preset_code", 47}});
    expect_codes(272, 304, 19, {{"line_error", 32}, {"in_window", 0}, {"preset_code", 48}});
    expect_codes(304, 336, 18, {{"line_error", -64}, {"in_window", 0}, {"preset_code", 14}});
}

void codes_clamp()
{
    // 16 x 100 / 40 = 40 codes from mid either way, held at 14 and 50
    expect_codes(186, 226, 16, {{"line_error", 100}, {"preset_code", 50}, {"preset_frac", 50.0 / 64}});
    expect_codes(286, 326, 16, {{"line_error", -100}, {"preset_code", 14}, {"preset_frac", 14.0 / 64}});
}

void codes_faults()
{
    auto refused = [](const std::vector<std::string>& args, int status, const std::string& fragment) {
        const ToolRun run = run_tool(args);
        check(run.status == status, "exit " + std::to_string(status));
        check(run.out.empty(), "no figure on stdout");
        check(run.err.find(fragment) != std::string::npos, "message contains '" + fragment + "'");
    };
    refused({"codes", "--f-low", "4.2g", "--f-high", "4.8g"}, 2, "missing option --ratio");
    refused({"codes", "--f-low", "4.2x9", "--f-high", "4.8g", "--ratio", "18"}, 2, "--f-low needs a number");
    refused({"codes", "--f-low", "-4.2g", "--f-high", "4.8g", "--ratio", "18"}, 2, "--f-low must be positive");
    refused({"codes", "--f-low", "4.2g", "--f-high", "4.8g", "--ratio", "21"}, 2, "--ratio must be 16 to 20");
    refused({"codes", "--f-low", "4.2g", "--f-high", "4.8g", "--ratio", "15"}, 2, "--ratio needs a whole number");
    refused({"codes", "--f-low", "4.2g", "--f-high", "4.8g", "--ratio", "18.5"}, 2, "--ratio needs a whole number");
    refused({"codes", "--f-low", "4.2g", "--f-high", "4.8g", "--ratio", "18", "--f-low", "4.3g"}, 2, "given twice");
    refused({"codes", "--f-low", "4.2g", "--f-high", "4.8g", "--ratio", "18", "--band", "3"}, 2, "unknown option");
    refused({"codes", "ring.txt", "--f-low", "4.2g", "--f-high", "4.8g", "--ratio", "18"}, 2, "expected an option");
    refused({"codes", "--f-low", "4.8g", "--f-high", "4.2g", "--ratio", "18"}, 1, "under 6");
    refused({"codes", "--f-low", "4.2g", "--f-high", "16.1g", "--ratio", "18"}, 1, "above 1023");

    // five counts fail and six pass
    refused({"codes", "--f-low", std::to_string(300.5 * 15.625e6), "--f-high", std::to_string(305.5 * 15.625e6),
             "--ratio", "19"}, 1, "difference of 5 counts");
    check(run_codes(300, 306, 19).status == 0, "a difference of 6 counts passes");
}

// ---- case table --------------------------------------------------------------

const std::map<std::string, void (*)()> cases = {
    {"edges_interpolated",            edges_interpolated},
    {"freq_square",                   freq_square},
    {"freq_skip",                     freq_skip},
    {"divide_17_clean",               divide_17_clean},
    {"divide_17_missing_input_edge",  divide_17_missing_input_edge},
    {"divide_17_missing_output_edge", divide_17_missing_output_edge},
    {"divide_wrong_ratio",            divide_wrong_ratio},
    {"lock_offset_wobble",            lock_offset_wobble},
    {"lock_swapped_sign",             lock_swapped_sign},
    {"lock_wobble_order",             lock_wobble_order},
    {"lock_last_cycles",              lock_last_cycles},
    {"spur_pm_bessel",                spur_pm_bessel},
    {"spur_am_upper_larger",          spur_am_upper_larger},
    {"spur_am_lower_larger",          spur_am_lower_larger},
    {"spur_carrier_between_bins",     spur_carrier_between_bins},
    {"spur_clean_square",             spur_clean_square},
    {"spur_square_jitter",            spur_square_jitter},
    {"power_pulse",                   power_pulse},
    {"power_sign",                    power_sign},
    {"power_window",                  power_window},
    {"ring_point_known",              ring_point_known},
    {"ring_point_sign",               ring_point_sign},
    {"ring_point_few_cycles",         ring_point_few_cycles},
    {"cli_ring_point_file",           cli_ring_point_file},
    {"reader_scale_per_vector",       reader_scale_per_vector},
    {"cli_freq_file",                 cli_freq_file},
    {"cli_lock_file",                 cli_lock_file},
    {"cli_ngspice_clock",             cli_ngspice_clock},
    {"cli_missing_file",              cli_missing_file},
    {"cli_no_header",                 cli_no_header},
    {"cli_garbled_number",            cli_garbled_number},
    {"cli_ragged_row",                cli_ragged_row},
    {"cli_truncated_line",            cli_truncated_line},
    {"cli_unknown_vector",            cli_unknown_vector},
    {"cli_too_few_edges",             cli_too_few_edges},
    {"cli_window_too_long",           cli_window_too_long},
    {"isf_sine_rms",                  isf_sine_rms},
    {"isf_sine_sign",                 isf_sine_sign},
    {"isf_floor_on_rails",            isf_floor_on_rails},
    {"isf_kick_shifts",               isf_kick_shifts},
    {"pn_thermal_known",              pn_thermal_known},
    {"pn_flicker_known",              pn_flicker_known},
    {"pn_flicker_devices_add",        pn_flicker_devices_add},
    {"pn_figure_of_merit",            pn_figure_of_merit},
    {"estimate_device_choice",        estimate_device_choice},
    {"estimate_term_floor",           estimate_term_floor},
    {"estimate_tolerance_edge",       estimate_tolerance_edge},
    {"estimate_phase_noise",          estimate_phase_noise},
    {"jitter_first_order_highpass",   jitter_first_order_highpass},
    {"loop_open_loop_known",          loop_open_loop_known},
    {"noise_file_devices",            noise_file_devices},
    {"cli_ring_noise_file",           cli_ring_noise_file},
    {"cli_ring_noise_kicks_taken",    cli_ring_noise_kicks_taken},
    {"cli_ring_noise_garbled",        cli_ring_noise_garbled},
    {"cli_ring_noise_missing",        cli_ring_noise_missing},
    {"iq_known_spacing",              iq_known_spacing},
    {"iq_worst_both_orders",          iq_worst_both_orders},
    {"iq_average_cycles",             iq_average_cycles},
    {"iq_swapped_phases",             iq_swapped_phases},
    {"iq_too_few_cycles",             iq_too_few_cycles},
    {"cli_iq_file",                   cli_iq_file},
    {"cli_iq_missing_signal",         cli_iq_missing_signal},
    {"normal_source_moments",         normal_source_moments},
    {"mismatch_same_seed",            mismatch_same_seed},
    {"mismatch_seeds_differ",         mismatch_seeds_differ},
    {"mismatch_one_per_device",       mismatch_one_per_device},
    {"mismatch_sigma_root_nfin",      mismatch_sigma_root_nfin},
    {"mismatch_faults",               mismatch_faults},
    {"cli_mismatch_file",             cli_mismatch_file},
    {"codes_known_counts",            codes_known_counts},
    {"codes_count_floor",             codes_count_floor},
    {"codes_trim_rounding",           codes_trim_rounding},
    {"codes_preset_rounding",         codes_preset_rounding},
    {"codes_middle_half_edge",        codes_middle_half_edge},
    {"codes_window_edge",             codes_window_edge},
    {"codes_clamp",                   codes_clamp},
    {"codes_faults",                  codes_faults},
    {"pfd_line_known",                pfd_line_known},
    {"pfd_offset_sign",               pfd_offset_sign},
    {"pfd_deadzone_known",            pfd_deadzone_known},
    {"pfd_swapped_inputs",            pfd_swapped_inputs},
    {"pfd_short_record",              pfd_short_record},
    {"cli_pfd_file",                  cli_pfd_file},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 2 && std::string(argv[1]) == "--list") {
        for (const auto& entry : cases)
            std::cout << entry.first << '\n';
        return 0;
    }
    if (argc != 2 || !cases.count(argv[1])) {
        std::cerr << "usage: measure_tests CASE | --list\n";
        return 2;
    }

    // An exception from the code under test is a failure, never a skip.
    try {
        cases.at(argv[1])();
    } catch (const std::exception& error) {
        std::cout << "FAIL: unexpected error: " << error.what() << '\n';
        ++failures;
    }
    std::cout << (failures ? "FAILED " : "PASSED ") << argv[1] << '\n';
    return failures ? 1 : 0;
}
