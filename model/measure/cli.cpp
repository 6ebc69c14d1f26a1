// =============================================================================
// cli.cpp    bobriq-measure command line
// =============================================================================

#include "cli.hpp"

#include "calibration.hpp"
#include "isf.hpp"
#include "measure.hpp"
#include "mismatch.hpp"
#include "noise.hpp"
#include "quadrature.hpp"
#include "transfer.hpp"
#include "steps.hpp"
#include "wrdata.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace bobriq {

namespace {

const char* const usage_text =
    "usage: bobriq-measure COMMAND FILE OPTIONS\n"
    "  freq   FILE --signal NAME --level V [--skip K]\n"
    "  divide FILE --in NAME --out NAME --level V --ratio N [--skip K]\n"
    "  lock   FILE --ref NAME --div NAME --level V --period T --cycles M\n"
    "  spur   FILE --signal NAME --level V --fref F --cycles M\n"
    "  power  FILE --current NAME --vdd V --period T --cycles M\n"
    "  edges  FILE --signal NAME --level V\n"
    "  ringpoint FILE --signal NAME --current NAME --level V --start T --hold T --ramp T --swing V\n"
    "         [--settle T]\n"
    "  iq     FILE --signals I,Q,IB,QB --level V --start T --cycles M\n"
    "  mismatch NETLIST --out FILE --cells A,B,.. --seed S --sigma V\n"
    "  states FILE --nodes A,B,.. --level V --start T --count N\n"
    "  ringnoise FILE --nodes A,B,.. --level V --start T --count N --noise DIR\n"
    "         --kicked FILE --kick-first T --kick-spacing T --kick-count N --kick-charge Q\n"
    "         --supply NAME --vdd V --rscale R --cscale C\n"
    "  pfd    FILE --ref NAME --div NAME --current NAME --up NAME --dn NAME --level V\n"
    "         --period T --skip K --cycles M --fit T\n"
    "  codes  --f-low HZ --f-high HZ --ratio N   (no FILE)\n"
    "  errors FILE --ref NAME --div NAME --level V --period T\n"
    "  settle ERRORS --from K [--final PS | --next ERRORS] [--share S] [--period T]\n"
    "         [--twin ERRORS] [--block M] [--tolerance PS] [--min-cycles M] [--response FILE]\n"
    "  settled ERRORS [--block M] [--tolerance PS] [--from K]\n"
    "  correction ERRORS --fitted ERRORS --from K --step PS [--table FILE]\n"
    "         [--twin ERRORS --fitted-twin ERRORS] [--fitted-from K]\n"
    "ERRORS files hold \"cycle error_ps\" lines, as errors writes them.\n";

struct UsageError {
    std::string message;
};

// ---- option table ------------------------------------------------------------

struct Command {
    std::set<std::string> required;
    std::set<std::string> optional;
};

const std::map<std::string, Command> commands = {
    {"freq",   {{"signal", "level"}, {"skip"}}},
    {"divide", {{"in", "out", "level", "ratio"}, {"skip"}}},
    {"lock",   {{"ref", "div", "level", "period", "cycles"}, {}}},
    {"spur",   {{"signal", "level", "fref", "cycles"}, {}}},
    {"power",  {{"current", "vdd", "period", "cycles"}, {}}},
    {"edges",  {{"signal", "level"}, {}}},
    {"ringpoint", {{"signal", "current", "level", "start", "hold", "ramp", "swing"}, {"settle"}}},
    {"iq",     {{"signals", "level", "start", "cycles"}, {}}},
    {"mismatch", {{"out", "cells", "seed", "sigma"}, {}}},
    {"states", {{"nodes", "level", "start", "count"}, {}}},
    {"ringnoise", {{"nodes", "level", "start", "count", "noise", "kicked", "kick-first", "kick-spacing",
                    "kick-count", "kick-charge", "supply", "vdd", "rscale", "cscale"}, {}}},
    {"pfd",    {{"ref", "div", "current", "up", "dn", "level", "period", "skip", "cycles", "fit"}, {}}},
    {"codes",  {{"f-low", "f-high", "ratio"}, {}}},
    {"errors", {{"ref", "div", "level", "period"}, {}}},
    {"settle", {{"from"}, {"final", "share", "period", "twin", "next", "block", "tolerance", "min-cycles", "response"}}},
    {"settled", {{}, {"block", "tolerance", "from"}}},
    {"correction", {{"fitted", "from", "step"}, {"table", "twin", "fitted-twin", "fitted-from"}}},
};

// Commands that read a file of cycle errors rather than a waveform
const std::set<std::string> error_commands = {"settle", "settled", "correction"};

// SPICE scale suffixes, so that 400p or 250meg can be passed as in a deck.
// Returns 0 for anything else.
double spice_scale(const char* suffix)
{
    static const std::map<std::string, double> scales = {
        {"", 1.0},     {"t", 1e12}, {"g", 1e9},  {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3},   {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
    };
    std::string text(suffix);
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    const auto found = scales.find(text);
    return found == scales.end() ? 0.0 : found->second;
}

class Options {
public:
    // Options follow the command and its FILE, or the command alone.
    Options(const Command& command, const std::vector<std::string>& args, size_t first = 2)
    {
        for (size_t i = first; i < args.size(); i += 2) {
            const std::string& flag = args[i];
            if (flag.size() < 3 || flag.compare(0, 2, "--") != 0)
                throw UsageError{"expected an option, got '" + flag + "'"};
            const std::string name = flag.substr(2);
            if (!command.required.count(name) && !command.optional.count(name))
                throw UsageError{"unknown option '" + flag + "' for " + args[0]};
            if (i + 1 >= args.size())
                throw UsageError{"option '" + flag + "' has no value"};
            if (values_.count(name))
                throw UsageError{"option '" + flag + "' given twice"};
            values_[name] = args[i + 1];
        }
        for (const auto& name : command.required)
            if (!values_.count(name))
                throw UsageError{"missing option --" + name + " for " + args[0]};
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    const std::string& text(const std::string& name) const { return values_.at(name); }

    double real(const std::string& name) const
    {
        const std::string& field = values_.at(name);
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(field.c_str(), &end);
        const double scale = spice_scale(end);
        if (field.empty() || end == field.c_str() || scale == 0.0 || errno == ERANGE || !std::isfinite(value))
            throw UsageError{"--" + name + " needs a number, got '" + field + "'"};
        return value * scale;
    }

    double positive(const std::string& name) const
    {
        const double value = real(name);
        if (!(value > 0.0))
            throw UsageError{"--" + name + " must be positive, got '" + text(name) + "'"};
        return value;
    }

    int count(const std::string& name, int least, int fallback = 0) const
    {
        if (!has(name))
            return fallback;
        const std::string& field = values_.at(name);
        char* end = nullptr;
        errno = 0;
        const long value = std::strtol(field.c_str(), &end, 10);
        if (field.empty() || *end != '\0' || errno == ERANGE || value < least || value > 100000000L)
            throw UsageError{"--" + name + " needs a whole number of at least " + std::to_string(least) +
                             ", got '" + field + "'"};
        return static_cast<int>(value);
    }

    // A figure in ps from a file of cycle errors takes no scale suffix, so
    // that 20p is refused rather than read as 2e-11 ps.
    double picoseconds(const std::string& name, double fallback) const
    {
        if (!has(name))
            return fallback;
        const std::string& field = values_.at(name);
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(field.c_str(), &end);
        if (field.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            throw UsageError{"--" + name + " needs a plain number of ps, got '" + field + "'"};
        return value;
    }

private:
    std::map<std::string, std::string> values_;
};

// ---- output ------------------------------------------------------------------

void print(std::ostream& out, const char* name, const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    out << name << " = " << text << '\n';
}

// Writes text to a file named on the command line, or fails.
void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file)
        throw MeasureError("cannot write " + path);
}

// ---- ring noise --------------------------------------------------------------

constexpr double two_pi = 6.283185307179586476925;
constexpr int cycle_points = 512;
constexpr int isf_harmonics = 40;
constexpr double isf_floor = 0.05;
constexpr double offset = 1e6;
constexpr double jitter_start = 10e3;
constexpr double jitter_stop = 125e6;
constexpr double estimate_tolerance = 0.10;

std::vector<std::string> node_list(const std::string& text)
{
    std::vector<std::string> nodes;
    std::string node;
    std::istringstream stream(text);
    while (std::getline(stream, node, ','))
        if (!node.empty())
            nodes.push_back(node);
    if (nodes.empty())
        throw UsageError{"--nodes needs a comma-separated list"};
    return nodes;
}

// State times run evenly over the first whole cycle of the first node after
// the start time.
Samples state_times(const Waveform& wave, const std::string& node, double level, double start, int count)
{
    Samples edges;
    for (double t : rising_edges(wave.time, wave.column(node), level))
        if (t >= start)
            edges.push_back(t);
    if (edges.size() < 2)
        throw MeasureError("no whole cycle of '" + node + "' after the start time");
    Samples times;
    for (int j = 0; j < count; ++j)
        times.push_back(edges[0] + (edges[1] - edges[0]) * j / count);
    return times;
}

Waveform read_named(const std::string& path)
{
    try {
        return read_wrdata(path);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

// A node's capacitance is taken at the carrier, because the bank capacitors
// sit behind their switches' resistance and read larger at low frequency.
// The load on vctrl is taken at the low end, where the loop acts on it.
double capacitance_at(const std::string& path, double f)
{
    const Waveform wave = read_named(path);
    const auto& values = wave.column("cap");
    size_t best = 0;
    for (size_t i = 1; i < wave.time.size(); ++i)
        if (std::fabs(wave.time[i] - f) < std::fabs(wave.time[best] - f))
            best = i;
    if (std::fabs(wave.time[best] - f) > 0.2 * f)
        throw MeasureError(path + ": no capacitance within 20% of " + std::to_string(f * 1e-6) + " MHz");
    if (!(values[best] > 0.0))
        throw MeasureError(path + ": capacitance is not positive");
    return values[best];
}

// Periodic linear interpolation between points (phase, value) taken at
// uneven phases, such as the sampled states or the kicks.
double periodic_lookup(std::vector<std::pair<double, double>> points, double phase)
{
    std::sort(points.begin(), points.end());
    const size_t n = points.size();
    for (size_t i = 0; i < n; ++i) {
        const auto& a = points[i];
        const auto b = i + 1 < n ? points[i + 1] : std::make_pair(points[0].first + two_pi, points[0].second);
        double p = phase;
        if (p < a.first)
            p += two_pi;
        if (p >= a.first && p <= b.first)
            return a.second + (b.second - a.second) * (p - a.first) / (b.first - a.first);
    }
    return points.front().second;
}

void ring_noise(const Waveform& wave, const Options& options, std::ostream& out)
{
    const auto nodes = node_list(options.text("nodes"));
    const double level = options.real("level");
    const double start = options.real("start");
    const int count = options.count("count", 16);
    const std::string folder = options.text("noise");

    // waveform ISF of every node
    std::vector<Cycle> cycles;
    std::vector<Isf> isfs;
    std::vector<Samples> edges;
    for (const auto& node : nodes) {
        cycles.push_back(average_cycle(wave.time, wave.column(node), level, start, cycle_points));
        isfs.push_back(waveform_isf(cycles.back().value, isf_harmonics, isf_floor));
        edges.push_back(rising_edges(wave.time, wave.column(node), level));
    }
    const double period = cycles.front().period;
    const double f0 = 1.0 / period;

    // sampled states: the first node's capacitance, the load on vctrl and
    // the device noise into every node
    const Samples times = state_times(wave, nodes.front(), level, start, count);
    std::vector<Samples> phases(static_cast<size_t>(count));
    std::vector<std::pair<double, double>> node_caps;
    double vctrl_load = 0.0;
    for (size_t j = 0; j < times.size(); ++j) {
        const std::string stem = folder + "/s" + std::to_string(j) + "_";
        for (size_t k = 0; k < nodes.size(); ++k)
            phases[j].push_back(phase_at(edges[k], times[j]));
        node_caps.emplace_back(phases[j].front(), capacitance_at(stem + nodes.front() + "_cap.txt", f0));
        vctrl_load += capacitance_at(stem + "vctrl_cap.txt", 1e6) / count;
    }

    // The eight nodes carry the same devices and loads, so each node's
    // capacitance is the first node's at the same phase of its own cycle.
    std::vector<NoiseState> states;
    double f_low = 0.0, f_high = 0.0;
    for (size_t j = 0; j < times.size(); ++j) {
        NoiseState state;
        for (size_t k = 0; k < nodes.size(); ++k) {
            const std::string path = folder + "/s" + std::to_string(j) + "_" + nodes[k] + ".txt";
            const double phase = phases[j][k];
            const double half = (cycles[k].high - cycles[k].low) / 2;
            const double cap = periodic_lookup(node_caps, phase);
            state.sensitivity.push_back(periodic_interpolate(isfs[k].gamma, phase) / (half * cap));

            const NoiseFile noise = read_noise_file(path);
            if (j == 0 && k == 0) {
                f_low = noise.f_low;
                f_high = noise.f_high;
            } else if (noise.f_low != f_low || noise.f_high != f_high) {
                throw MeasureError(path + ": noise frequencies differ from the first state's");
            }
            state.nodes.push_back(noise.devices);
        }
        states.push_back(state);
    }
    const DeviceParts waveform_parts = device_parts(states);
    const PhaseNoise waveform_noise = phase_noise(waveform_parts, f_low, f_high);

    // charge kicks on the first node
    const Waveform kicked = read_named(options.text("kicked"));
    const auto kicked_edges = rising_edges(kicked.time, kicked.column(nodes.front()), level);
    Samples kick_times;
    for (int i = 0; i < options.count("kick-count", 2); ++i)
        kick_times.push_back(options.real("kick-first") + options.positive("kick-spacing") * i);
    const Kicks kicks = kick_shifts(edges.front(), kicked_edges, kick_times, period);
    const double charge = options.positive("kick-charge");
    const double half = (cycles.front().high - cycles.front().low) / 2;
    Samples kick_gamma;
    for (size_t i = 0; i < kicks.shift.size(); ++i)
        kick_gamma.push_back(kicks.shift[i] * half * periodic_lookup(node_caps, kicks.phase[i]) / charge);
    double kick_dc = 0.0;
    for (double g : kick_gamma)
        kick_dc += g / static_cast<double>(kick_gamma.size());

    // The same estimate with every node's sensitivity read from the kicks on
    // the first node at that node's own phase. The eight nodes carry the same
    // devices and loads, so they differ only in phase.
    std::vector<std::pair<double, double>> kick_table;
    for (size_t i = 0; i < kicks.shift.size(); ++i)
        kick_table.emplace_back(kicks.phase[i], kicks.shift[i] / charge);
    std::vector<NoiseState> kick_states = states;
    for (size_t j = 0; j < kick_states.size(); ++j)
        for (size_t k = 0; k < nodes.size(); ++k)
            kick_states[j].sensitivity[k] = periodic_lookup(kick_table, phases[j][k]);
    const DeviceParts kick_parts = device_parts(kick_states);
    const PhaseNoise kick_noise = phase_noise(kick_parts, f_low, f_high);

    // The waveform's ISF reads the ring's own devices low, and the kicks on one
    // node read the header's common-mode path low, so each device's part is
    // taken from the larger of the two.
    const NoiseChoice choice = larger_estimate(waveform_parts, kick_parts, f_low, f_high, estimate_tolerance);
    const PhaseNoise& noise = choice.noise;

    // power, figure of merit and jitter through the loop
    const double power = mean_power(wave.time, wave.column(options.text("supply")), options.positive("vdd"), period,
                                    cycles.front().cycles);
    const double pn = 10 * std::log10(noise.ssb(offset));
    const Loop loop = plan_loop(options.positive("rscale"), options.positive("cscale"));
    auto jitter_of = [&](const PhaseNoise& estimate) {
        return integrated_jitter([&](double f) { return estimate.ssb(f); },
                                 [&](double f) { return loop.highpass(f); }, f0, jitter_start, jitter_stop);
    };
    const double jitter = jitter_of(noise);
    const double waveform_jitter = jitter_of(waveform_noise);
    const double kick_jitter = jitter_of(kick_noise);
    double corner = 0.0;
    if (noise.thermal > 0.0 && noise.flicker > 0.0)
        corner = noise.f_ref * std::pow(noise.flicker / noise.thermal, 1.0 / noise.slope);

    print(out, "ring_f0_ghz", "%.5f", f0 * 1e-9);
    print(out, "ring_power_mw", "%.4f", power * 1e3);
    print(out, "ring_vctrl_load_ff", "%.2f", vctrl_load * 1e15);
    print(out, "ring_isf_rms", "%.4f", isfs.front().rms);
    print(out, "ring_isf_dc", "%.4f", isfs.front().dc);
    print(out, "ring_isf_rms_kicks", "%.4f", std::sqrt(mean_square(kick_gamma)));
    print(out, "ring_isf_dc_kicks", "%.4f", kick_dc);
    print(out, "ring_pn_thermal_1mhz_dbc", "%.2f", 10 * std::log10(noise.ssb_thermal(offset)));
    print(out, "ring_pn_flicker_1mhz_dbc", "%.2f", 10 * std::log10(noise.ssb_flicker(offset)));
    print(out, "ring_pn_1mhz_dbc", "%.2f", pn);
    print(out, "ring_flicker_slope", "%.3f", noise.slope);
    print(out, "ring_flicker_corner_mhz", "%.3f", corner * 1e-6);
    print(out, "ring_fom_db", "%.2f", figure_of_merit(pn, offset, f0, power));
    print(out, "loop_crossover_mhz", "%.3f", loop.crossover() * 1e-6);
    print(out, "ring_jitter_ps", "%.4f", jitter * 1e12);

    // both estimates, term by term
    print(out, "ring_pn_thermal_1mhz_waveform_dbc", "%.2f", 10 * std::log10(waveform_noise.ssb_thermal(offset)));
    print(out, "ring_pn_thermal_1mhz_kicks_dbc", "%.2f", 10 * std::log10(kick_noise.ssb_thermal(offset)));
    print(out, "ring_pn_thermal_kicks_over_waveform", "%.3f", choice.thermal.ratio());
    print(out, "ring_pn_thermal_kicks_share", "%.3f", choice.thermal.kicks_share);
    print(out, "ring_pn_flicker_1mhz_waveform_dbc", "%.2f", 10 * std::log10(waveform_noise.ssb_flicker(offset)));
    print(out, "ring_pn_flicker_1mhz_kicks_dbc", "%.2f", 10 * std::log10(kick_noise.ssb_flicker(offset)));
    print(out, "ring_pn_flicker_kicks_over_waveform", "%.3f", choice.flicker.ratio());
    print(out, "ring_pn_flicker_kicks_share", "%.3f", choice.flicker.kicks_share);
    print(out, "ring_flicker_slope_waveform", "%.3f", waveform_noise.slope);
    print(out, "ring_flicker_slope_kicks", "%.3f", kick_noise.slope);
    print(out, "ring_pn_1mhz_waveform_dbc", "%.2f", 10 * std::log10(waveform_noise.ssb(offset)));
    print(out, "ring_jitter_waveform_ps", "%.4f", waveform_jitter * 1e12);
    print(out, "ring_pn_1mhz_kicks_dbc", "%.2f", 10 * std::log10(kick_noise.ssb(offset)));
    print(out, "ring_jitter_kicks_ps", "%.4f", kick_jitter * 1e12);
    for (size_t i = 0; i < kick_gamma.size(); ++i) {
        print(out, "kick_phase_rad", "%.4f", kicks.phase[i]);
        print(out, "kick_isf", "%.4f", kick_gamma[i]);
    }
}

// ---- commands ----------------------------------------------------------------

void run_command(const std::string& command, const Waveform& wave, const Options& options, std::ostream& out)
{
    if (command == "freq") {
        const auto edges = rising_edges(wave.time, wave.column(options.text("signal")), options.real("level"));
        const double f = frequency(edges, options.count("skip", 0));
        print(out, "f_ghz", "%.9g", f * 1e-9);

    } else if (command == "divide") {
        const double level = options.real("level");
        const auto in_edges = rising_edges(wave.time, wave.column(options.text("in")), level);
        const auto out_edges = rising_edges(wave.time, wave.column(options.text("out")), level);
        const auto result = check_divide(in_edges, out_edges, options.count("ratio", 1), options.count("skip", 0));
        print(out, "divide_ok", "%.0f", result.ok ? 1.0 : 0.0);
        print(out, "out_periods", "%.0f", result.periods);
        print(out, "miscounts", "%.0f",
              static_cast<double>(std::count_if(result.counts.begin(), result.counts.end(),
                                                [&](int count) { return count != options.count("ratio", 1); })));

    } else if (command == "lock") {
        const double level = options.real("level");
        const auto ref_edges = rising_edges(wave.time, wave.column(options.text("ref")), level);
        const auto div_edges = rising_edges(wave.time, wave.column(options.text("div")), level);
        const auto result = edge_error(ref_edges, div_edges, options.positive("period"), options.count("cycles", 1),
                                       wave.start(), wave.stop());
        print(out, "lock_pp_ps", "%.3f", result.peak_to_peak * 1e12);
        print(out, "static_phase_ps", "%.3f", std::fabs(result.mean) * 1e12);
        print(out, "phase_mean_ps", "%.3f", result.mean * 1e12);

    } else if (command == "spur") {
        const auto result = reference_spur(wave.time, wave.column(options.text("signal")), options.real("level"),
                                           options.positive("fref"), options.count("cycles", 1));
        print(out, "spur_dbc", "%.3f", result.spur_dbc);
        print(out, "carrier_ghz", "%.9g", result.carrier_hz * 1e-9);

    } else if (command == "power") {
        const double watts = mean_power(wave.time, wave.column(options.text("current")), options.real("vdd"),
                                        options.positive("period"), options.count("cycles", 1));
        print(out, "power_mw", "%.6g", watts * 1e3);

    } else if (command == "edges") {
        const auto edges = rising_edges(wave.time, wave.column(options.text("signal")), options.real("level"));
        if (edges.empty())
            throw MeasureError("no rising edges of '" + options.text("signal") + "'");
        for (double t : edges)
            print(out, "edge", "%.12g", t);

    } else if (command == "ringpoint") {
        RingPointWindow window;
        window.start = options.real("start");
        window.hold = options.positive("hold");
        window.settle = options.has("settle") ? options.real("settle") : 100e-12;
        window.ramp = options.positive("ramp");
        window.swing = options.real("swing");
        const auto result = ring_point(wave.time, wave.column(options.text("signal")),
                                       wave.column(options.text("current")), options.real("level"), window);
        print(out, "f_ghz", "%.12g", result.frequency_hz * 1e-9);
        print(out, "cload_f", "%.9g", result.load_f);
        print(out, "hold_cycles", "%.0f", result.hold_cycles);
        print(out, "ramp_cycles", "%.0f", result.ramp_cycles);

    } else if (command == "iq") {
        const auto names = node_list(options.text("signals"));
        if (names.size() != 4)
            throw UsageError{"--signals needs four names (i, q, ib, qb)"};
        const double level = options.real("level");
        std::array<Samples, 4> edges;
        for (size_t p = 0; p < 4; ++p)
            edges[p] = rising_edges(wave.time, wave.column(names[p]), level);
        const auto result = quadrature(edges, options.real("start"), options.count("cycles", 1));
        const char* const labels[4] = {"iq_i_q_error_deg", "iq_q_ib_error_deg", "iq_ib_qb_error_deg",
                                       "iq_qb_i_error_deg"};
        for (size_t p = 0; p < 4; ++p)
            print(out, labels[p], "%.4f", result.error_deg[p]);
        print(out, "iq_error_deg", "%.4f", result.worst_deg);
        print(out, "iq_worst_quadrant", "%.0f", result.worst_quadrant);
        print(out, "iq_f_ghz", "%.5f", 1e-9 / result.period);
        print(out, "iq_cycles", "%.0f", result.cycles);

    } else if (command == "states") {
        const auto nodes = node_list(options.text("nodes"));
        const Samples times = state_times(wave, nodes.front(), options.real("level"), options.real("start"),
                                          options.count("count", 16));
        for (double t : times) {
            char text[32];
            std::snprintf(text, sizeof text, "%.12g", t);
            out << "state = " << text;
            for (const auto& node : nodes) {
                std::snprintf(text, sizeof text, " %.6f", interpolate(wave.time, wave.column(node), t));
                out << text;
            }
            out << '\n';
        }

    } else if (command == "ringnoise") {
        ring_noise(wave, options, out);

    } else if (command == "pfd") {
        const TransferWaves waves{&wave.time, &wave.column(options.text("ref")), &wave.column(options.text("div")),
                                  &wave.column(options.text("current")), &wave.column(options.text("up")),
                                  &wave.column(options.text("dn"))};
        const Transfer result = pfd_transfer(waves, options.real("level"), options.positive("period"),
                                             options.count("skip", 0), options.count("cycles", 3),
                                             options.positive("fit"));
        for (const auto& point : result.points) {
            char text[64];
            std::snprintf(text, sizeof text, "%.6g %.6g", point.phase_s, point.charge_c);
            out << "point = " << text << '\n';
        }
        print(out, "pfd_offset_c", "%.6g", result.offset_c);
        print(out, "pfd_gain_a", "%.6g", result.gain_a);
        print(out, "pfd_span_s", "%.6g", result.span_s);
        print(out, "pfd_fitted", "%.0f", result.fitted);
        print(out, "pfd_static_ps", "%.3f", -result.offset_c / result.gain_a * 1e12);
        print(out, "pfd_deadzone_ps", "%.3f", result.deadzone_s * 1e12);
        print(out, "pfd_gain_min", "%.4f", result.gain_min);
        print(out, "pfd_reset_s", "%.6g", result.reset_s);
    } else if (command == "errors") {
        const double level = options.real("level");
        const auto errors = pair_edges(rising_edges(wave.time, wave.column(options.text("ref")), level),
                                       rising_edges(wave.time, wave.column(options.text("div")), level),
                                       options.positive("period"));
        out << "# cycle error_ps\n";
        char line[64];
        for (const auto& [cycle, error] : errors) {
            std::snprintf(line, sizeof line, "%d %.4f\n", cycle, error);
            out << line;
        }
    }
}

// ---- step responses ------------------------------------------------------------

constexpr int    settle_block     = 10;
constexpr double settle_tolerance = 0.5;    // ps between successive block means

void step_command(const std::string& command, const std::string& path, const Options& options, std::ostream& out)
{
    const CycleErrors errors = read_cycle_errors(path);
    const int block = options.count("block", 1, settle_block);
    const double tolerance = options.picoseconds("tolerance", settle_tolerance);
    if (!(tolerance > 0.0))
        throw UsageError{"--tolerance must be positive"};

    if (command == "settled") {
        const int first = options.has("from") ? options.count("from", 0) : errors.begin()->first;
        const SettledValue value = settled_value(errors, first, block, tolerance);
        if (!value.settled)
            throw MeasureError("not settled: the last two " + std::to_string(block) + "-cycle means differ by " +
                               std::to_string(value.change) + " ps");
        print(out, "settled_ps", "%.3f", value.mean);
        print(out, "block_change_ps", "%.3f", value.change);

    } else if (command == "settle") {
        const int first = options.count("from", 0);
        const bool twin = options.has("twin");
        const CycleErrors response = twin ? subtract(errors, read_cycle_errors(options.text("twin"))) : errors;
        const int cycles = response.rbegin()->first - first + 1;
        const int least = options.count("min-cycles", 2, 2 * block);
        if (!response.count(first) || cycles < least)
            throw MeasureError(std::to_string(std::max(cycles, 0)) + " cycles from cycle " + std::to_string(first) +
                               ", fewer than " + std::to_string(least));

        // ---- final value
        // Given, or the settled error in the state after the step less the
        // twin's, or else the mean of the response's own last block.
        if (options.has("final") && options.has("next"))
            throw UsageError{"--final and --next exclude each other"};
        if (options.has("next") && !twin)
            throw UsageError{"--next needs --twin"};
        auto settled_or_fail = [&](const CycleErrors& record, const std::string& what) {
            const SettledValue value = settled_value(record, record.begin()->first, block, tolerance);
            if (!value.settled)
                throw MeasureError("no final value: the last two " + std::to_string(block) + "-cycle means of " +
                                   what + " differ by " + std::to_string(value.change) + " ps");
            return value;
        };
        double final_value = options.picoseconds("final", 0.0);
        SettledValue next, base, tail;
        if (options.has("next")) {
            next = settled_or_fail(read_cycle_errors(options.text("next")), options.text("next"));
            base = settled_or_fail(read_cycle_errors(options.text("twin")), options.text("twin"));
            final_value = next.mean - base.mean;
        } else if (!options.has("final")) {
            CycleErrors after;
            for (const auto& [cycle, error] : response)
                if (cycle >= first)
                    after[cycle] = error;
            tail = settled_or_fail(after, "the response");
            final_value = tail.mean;
        }

        const double share = options.has("share") ? options.real("share") : 0.1;
        const double period = options.has("period") ? options.positive("period") : 4e-9;
        const Settling result = settling(response, first, final_value, share);
        if (options.has("response")) {
            std::string text = "# cycle response_ps\n";
            char line[64];
            for (const auto& [cycle, error] : response) {
                std::snprintf(line, sizeof line, "%d %.4f\n", cycle, error);
                text += line;
            }
            write_text(options.text("response"), text);
        }
        print(out, "start_ps", "%.4f", result.start);
        print(out, "peak_ps", "%.4f", result.peak);
        print(out, "band_ps", "%.4f", result.band);
        print(out, "final_ps", "%.4f", result.final_value);
        if (options.has("next")) {
            print(out, "next_settled_ps", "%.4f", next.mean);
            print(out, "next_block_change_ps", "%.4f", next.change);
            print(out, "twin_settled_ps", "%.4f", base.mean);
            print(out, "twin_block_change_ps", "%.4f", base.change);
        } else if (!options.has("final")) {
            print(out, "final_change_ps", "%.4f", tail.change);
        }
        print(out, "settle_cycles", "%.4f", result.settle_cycles);
        print(out, "settle_ns", "%.4f", result.settle_cycles * period * 1e9);
        print(out, "cycles", "%.0f", cycles);

    } else if (command == "correction") {
        // Each side less its own unstepped twin from the same start, when both
        // are given, so that neither side's drift toward its own static phase
        // counts as correction.
        if (options.has("twin") != options.has("fitted-twin"))
            throw UsageError{"--twin and --fitted-twin go together"};
        CycleErrors whole = errors;
        CycleErrors fitted = read_cycle_errors(options.text("fitted"));
        if (options.has("twin")) {
            whole = subtract(whole, read_cycle_errors(options.text("twin")));
            fitted = subtract(fitted, read_cycle_errors(options.text("fitted-twin")));
        }
        const int first = options.count("from", 1);
        const Correction result = correction(whole, fitted, first, options.count("fitted-from", 1, first),
                                             options.picoseconds("step", 0.0));
        if (options.has("table")) {
            std::string text = "# cycle whole_ps fitted_ps\n";
            char line[80];
            for (const auto& [cycle, pair] : result.table) {
                std::snprintf(line, sizeof line, "%d %.3f %.3f\n", cycle, pair.first, pair.second);
                text += line;
            }
            write_text(options.text("table"), text);
        }
        print(out, "correction_err_pct", "%.2f", result.worst_pct);
        print(out, "correction_worst_cycle", "%.0f", result.worst_cycle);
        print(out, "correction_peak_ps", "%.3f", result.peak);
        print(out, "correction_cycles", "%.0f", result.cycles);
    }
}

}  // namespace

// ---- mismatch ----------------------------------------------------------------

void mismatch(const std::string& path, const Options& options, std::ostream& out)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError("cannot open file");
    std::ostringstream text;
    text << input.rdbuf();

    std::set<std::string> cells;
    for (auto name : node_list(options.text("cells"))) {
        for (char& c : name)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        cells.insert(name);
    }
    const int seed = options.count("seed", 0);
    const double sigma = options.real("sigma");
    if (!(sigma >= 0.0))
        throw UsageError{"--sigma must not be negative, got '" + options.text("sigma") + "'"};

    const MismatchResult result = apply_mismatch(text.str(), cells, static_cast<std::uint64_t>(seed), sigma);
    write_text(options.text("out"), result.netlist);

    print(out, "devices", "%.0f", static_cast<double>(result.draws.size()));
    for (const auto& draw : result.draws) {
        char line[160];
        std::snprintf(line, sizeof line, "device %s.%s %g %.4f\n", draw.cell.c_str(), draw.device.c_str(),
                      draw.nfin, draw.delvtrand * 1e3);
        out << line;
    }
}

// ---- calibration codes -------------------------------------------------------
// The logic's counts and codes for a ring whose frequencies at 0.25 and 0.75
// of vdd are given. A count is floor(f * 128 / (8 * 250 MHz)), which a window
// reads to within one count.

void codes(const Options& options, std::ostream& out)
{
    const double f_low = options.positive("f-low");
    const double f_high = options.positive("f-high");
    const int ratio = options.count("ratio", package::RATIO_MIN);
    if (ratio > package::RATIO_MAX)
        throw UsageError{"--ratio must be " + std::to_string(package::RATIO_MIN) + " to " +
                         std::to_string(package::RATIO_MAX) + ", got '" + options.text("ratio") + "'"};

    // The tap counter is ten bits wide.
    const long low = point_count(f_low), high = point_count(f_high);
    if (low > 1023 || high > 1023)
        throw MeasureError("a count above 1023 overflows the logic's counter");
    const CalibrationCodes result = calibration_codes(low, high, ratio);
    if (result.difference < package::MIN_DIFFERENCE)
        throw MeasureError("a difference of " + std::to_string(result.difference) + " counts is under " +
                           std::to_string(package::MIN_DIFFERENCE) + ", so the logic fails calibration");

    print(out, "count_low", "%.0f", static_cast<double>(result.count_low));
    print(out, "count_high", "%.0f", static_cast<double>(result.count_high));
    print(out, "difference", "%.0f", static_cast<double>(result.difference));
    print(out, "line_error", "%.0f", static_cast<double>(result.error));
    print(out, "trim", "%.0f", result.trim);
    print(out, "preset_code", "%.0f", result.preset_code);
    print(out, "preset_frac", "%.6f", preset_fraction(result.preset_code));
    print(out, "in_window", "%.0f", result.in_window ? 1.0 : 0.0);
    print(out, "keeps_band", "%.0f", result.keeps_band ? 1.0 : 0.0);
}

// ---- entry -------------------------------------------------------------------

int run_measure(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || args[0] == "help" || args[0] == "--help" || args[0] == "-h") {
        (args.empty() ? err : out) << usage_text;
        return args.empty() ? 2 : 0;
    }

    const auto command = commands.find(args[0]);
    if (command == commands.end()) {
        err << "bobriq-measure: unknown command '" << args[0] << "' (see bobriq-measure help)\n";
        return 2;
    }

    // codes reads no file, so its options follow the command and its errors
    // name the command.
    const bool reads_file = args[0] != "codes";
    if (reads_file && args.size() < 2) {
        err << "bobriq-measure: " << args[0] << ": no FILE given (see bobriq-measure help)\n";
        return 2;
    }

    const std::string& path = reads_file ? args[1] : args[0];
    try {
        const Options options(command->second, args, reads_file ? 2 : 1);

        // Figures are held back until every one has been computed, so an
        // error never leaves a partial set on stdout.
        std::ostringstream figures;
        if (!reads_file) {
            codes(options, figures);
        } else if (args[0] == "mismatch") {
            mismatch(path, options, figures);
        } else if (error_commands.count(args[0])) {
            step_command(args[0], path, options, figures);
        } else {
            const Waveform wave = read_wrdata(path);
            run_command(args[0], wave, options, figures);
        }
        out << figures.str();
        return 0;
    } catch (const UsageError& error) {
        err << "bobriq-measure: " << args[0] << ": " << error.message << " (see bobriq-measure help)\n";
        return 2;
    } catch (const MeasureError& error) {
        err << "bobriq-measure: " << path << ": " << error.what() << '\n';
        return 1;
    } catch (const std::exception& error) {
        err << "bobriq-measure: " << path << ": internal error: " << error.what() << '\n';
        return 1;
    }
}

}  // namespace bobriq
