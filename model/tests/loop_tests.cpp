// =============================================================================
// loop_tests.cpp    Known-answer tests for the loop model
// =============================================================================

#include "characterisation.hpp"
#include "curve.hpp"
#include "divider.hpp"
#include "filter.hpp"
#include "linear_loop.hpp"
#include "oscillator.hpp"
#include "pfd_pump.hpp"

#ifdef LOOP_TESTS_SIM
#include "loop_sim.hpp"
#include "step.hpp"
#endif

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

using namespace bobriq;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

const std::string round_char = std::string(LOOP_CASES) + "/loop_round.char";

// ---- checks ------------------------------------------------------------------

int failures = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        std::cout << "FAIL: " << what << '\n';
        ++failures;
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text.precision(12);
    text << what << ": " << value << " against " << expected << " +- " << tolerance;
    check(std::fabs(value - expected) <= tolerance, text.str());
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string write_case(const std::string& name, const std::string& text)
{
    std::string path = name + ".char";
    std::ofstream(path) << text;
    return path;
}

// Drops every line that starts with the prefix.
std::string without(const std::string& text, const std::string& prefix)
{
    std::istringstream lines(text);
    std::string out, line;
    while (std::getline(lines, line))
        if (line.compare(0, prefix.size(), prefix) != 0)
            out += line + '\n';
    return out;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("test text lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

void expect_refused(const std::string& name, const std::string& text, const std::string& words)
{
    std::string path = write_case(name, text);
    try {
        read_characterisation(path);
        check(false, name + " was accepted");
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        check(message.find(words) != std::string::npos, name + " message '" + message + "' lacks '" + words + "'");
    }
}

FilterValues plan_filter() { return {1.0e-12, 3700.0, 31e-12, 14000.0, 0.1e-12}; }

LinearLoop plan_loop()
{
    // Icp*Kvco/N = 150 uA x 90 MHz/V with N folded into Kvco
    return {150e-6, 90e6, 1, plan_filter(), 2 * ns};
}

// =============================================================================
// filter
// =============================================================================

void filter_charge()
{
    FilterValues f = plan_filter();
    FilterState start = {0.31, 0.27, 0.36};
    FilterDrive drive;
    drive.current_a = 150e-6;
    drive.varactor_f = 53e-15;
    double dt = 3.7 * ns;
    FilterState end = filter_step(f, start, drive, dt);
    double gained = filter_charge(f, end, drive.varactor_f) - filter_charge(f, start, drive.varactor_f);
    check_near(gained, 150e-6 * dt, 1e-12 * 150e-6 * dt + 1e-27, "charge gained equals I*dt");

    drive.current_a = -150e-6;
    FilterState back = filter_step(f, start, drive, dt);
    check(back[0] < start[0], "a negative current lowers the pump node");
}

void filter_two_node()
{
    // R3 open: C1 beside R2 + C2, from zero, 100 uA for 3 ns
    FilterValues f = {1.0e-12, 3700.0, 31e-12, 1e18, 1e-15};
    FilterDrive drive;
    drive.current_a = 100e-6;
    FilterState end = filter_step(f, {0.0, 0.0, 0.0}, drive, 3 * ns);
    check_near(end[0], 0.206250246723449, 1e-12, "two-node v1");
    check_near(end[1], 0.00302418558956616, 1e-12, "two-node v2");
    check_near(end[2], 0.0, 1e-9, "vctrl cut off");
}

void filter_preset()
{
    FilterValues f = plan_filter();
    FilterDrive drive;
    drive.preset = true;
    drive.preset_v = 0.525;
    drive.preset_tau_s = {4 * ns, 4 * ns, 4 * ns};
    drive.varactor_f = 53e-15;
    FilterState end = filter_step(f, {0.10, 0.10, 0.10}, drive, 32 * ns);
    double expected = 0.525 + (0.10 - 0.525) * std::exp(-8.0);
    for (int node = 0; node < 3; ++node)
        check_near(end[node], expected, 1e-12, "preset node " + std::to_string(node));
    check(std::fabs(end[2] - 0.525) < 0.001 * 0.70, "preset within 0.1% of vdd in eight cycles");
}

void filter_preset_per_node()
{
    // R2 and R3 open: each node relaxes alone with its own time constant.
    FilterValues f = plan_filter();
    f.r2_ohm = f.r3_ohm = 1e18;
    FilterDrive drive;
    drive.preset = true;
    drive.preset_v = 0.5;
    drive.preset_tau_s = {2 * ns, 4 * ns, 8 * ns};
    FilterState end = filter_step(f, {0.1, 0.1, 0.1}, drive, 8 * ns);
    const double tau[3] = {2, 4, 8};
    for (int node = 0; node < 3; ++node)
        check_near(end[node], 0.5 - 0.4 * std::exp(-8.0 / tau[node]), 1e-9, "node " + std::to_string(node) + " on its own tau");
}

// =============================================================================
// linear loop
// =============================================================================

void margin_plan_loop()
{
    LoopFigures figures = analyse(plan_loop());
    check_near(figures.bandwidth_hz, 7642279.18157, 1.0, "plan loop crossover");
    check_near(figures.phase_margin_deg, 59.7003828909, 1e-6, "plan loop margin");
    check_near(figures.bandwidth_3db_hz, 13356435.4082, 2.0, "plan loop -3 dB");
    check_near(figures.peaking_db, 1.29740063612, 1e-6, "plan loop peaking");
}

void margin_without_delay()
{
    LinearLoop loop = plan_loop();
    loop.delay_s = 0.0;
    LoopFigures figures = analyse(loop);
    check_near(figures.bandwidth_hz, 7642279.18157, 1.0, "crossover without delay");
    check_near(figures.phase_margin_deg, 65.2028239016, 1e-6, "margin without delay");
    check_near(figures.bandwidth_3db_hz, 11716361.4667, 2.0, "-3 dB without delay");
    check_near(figures.peaking_db, 1.17735862769, 1e-6, "peaking without delay");
}

void margin_high_gain()
{
    LinearLoop loop = plan_loop();
    loop.icp_a *= 1.3;
    LoopFigures figures = analyse(loop);
    check_near(figures.bandwidth_hz, 9749211.82211, 1.0, "crossover at 1.3 times gain");
    check_near(figures.phase_margin_deg, 56.4881837964, 1e-6, "margin at 1.3 times gain");
    check_near(figures.bandwidth_3db_hz, 18276476.8129, 2.0, "-3 dB at 1.3 times gain");
    check_near(figures.peaking_db, 1.14837786484, 1e-6, "peaking at 1.3 times gain");
}

// Known loops at the ends of the ratio range, with Icp and Kvco as the tt
// characterisation gives them and 1/N in the open loop, so that a loop
// without its 1/N reads 16 or 20 times the gain.
LinearLoop known_loop(int ratio, double icp, double kvco, double ring_load)
{
    FilterValues filter = {1.0e-12, 3700.0, 31e-12, 14000.0, 20e-15 + ring_load};
    return {icp, kvco, ratio, filter, 2 * ns};
}

void margin_known_n16()
{
    LoopFigures figures = analyse(known_loop(16, 104.5e-6, 2.47e9, 77e-15));
    check_near(figures.bandwidth_hz, 9023028.86557, 1.0, "N = 16 crossover");
    check_near(figures.phase_margin_deg, 57.8650992572, 1e-6, "N = 16 margin");
    check_near(figures.bandwidth_3db_hz, 16530316.3963, 2.0, "N = 16 -3 dB");
    check_near(figures.peaking_db, 1.18099459793, 1e-6, "N = 16 peaking");
}

void margin_known_n20()
{
    LoopFigures figures = analyse(known_loop(20, 90.96e-6, 2.9252e9, 50.6e-15));
    check_near(figures.bandwidth_hz, 7562542.48056, 1.0, "N = 20 crossover");
    check_near(figures.phase_margin_deg, 61.1701494932, 1e-6, "N = 20 margin");
    check_near(figures.bandwidth_3db_hz, 12827710.4337, 2.0, "N = 20 -3 dB");
    check_near(figures.peaking_db, 1.27309427467, 1e-6, "N = 20 peaking");
}

void extremes_both_orders()
{
    Extremes rising, falling;
    for (double x : {54.0, 61.5, 48.25})
        rising.add(x);
    for (double x : {48.25, 61.5, 54.0})
        falling.add(x);
    for (const Extremes* e : {&rising, &falling}) {
        check_near(e->min, 48.25, 0.0, "smallest of three");
        check_near(e->max, 61.5, 0.0, "largest of three");
        check(e->count == 3, "three figures counted");
        check(e->max_index == 1, "largest is the second");
    }
    check(rising.min_index == 2 && falling.min_index == 0, "smallest found in either order");

    Extremes pair_up, pair_down;
    pair_up.add(2.58), pair_up.add(2.80);
    pair_down.add(2.80), pair_down.add(2.58);
    check(pair_up.max_index == 1 && pair_down.max_index == 0, "slower of two cold starts in either order");
    check_near(pair_up.max, 2.80, 0.0, "slower cold start");
    check_near(pair_down.max, 2.80, 0.0, "slower cold start, swapped");
}

// =============================================================================
// PFD, pump, ring and divider
// =============================================================================

void pfd_swapped_edges()
{
    double lead = pair_charge(0.0, 50 * ps, 40 * ps, 100e-6, 100e-6);
    double lag = pair_charge(50 * ps, 0.0, 40 * ps, 100e-6, 100e-6);
    check_near(lead, 5e-15, 1e-27, "REF leading by 50 ps gives +5 fC");
    check_near(lag, -5e-15, 1e-27, "DIV leading by 50 ps gives -5 fC");
    check_near(pair_charge(0.0, 0.0, 40 * ps, 110e-6, 100e-6), 0.4e-15, 1e-27, "mismatch over the reset pulse");

    Pfd pfd(40 * ps);
    pfd.ref_edge(1 * ns);
    check(pfd.up() && !pfd.down(), "REF sets UP");
    pfd.div_edge(1 * ns + 30 * ps);
    check(pfd.up() && pfd.down(), "DIV sets DN");
    check_near(pfd.reset_time(), 1 * ns + 70 * ps, 1e-21, "reset one delay after the later edge");
    check_near(pfd.last_error_s(), 30 * ps, 1e-21, "DIV minus REF");
    pfd.clear();
    pfd.div_edge(2 * ns);
    pfd.ref_edge(2 * ns + 30 * ps);
    check_near(pfd.last_error_s(), -30 * ps, 1e-21, "swapped edges flip the error");
}

void pump_tables()
{
    Characterisation c = read_characterisation(round_char);
    Pump pump(c);
    check_near(pump.up(8, 0.35), 198e-6, 1e-12, "trim 8 up at mid");
    check_near(pump.down(8, 0.15), 0.95 * 198e-6, 1e-12, "trim 8 down at the window bottom");
    check_near(pump.icp(0, 0.25), 66e-6 * 0.5 * (1.02 + 0.975), 1e-12, "trim 0 mean between points");
    check_near(pump.up(8, 0.625), 0.5 * 0.95 * 198e-6, 1e-12, "up current half-way from the table end to vdd");
    check_near(pump.up(8, 0.70), 0.0, 0.0, "no up current at vdd");
    check_near(pump.down(8, 0.0), 0.0, 0.0, "no down current at ground");
    check_near(pump.down(8, 0.60), 1.04 * 198e-6, 1e-12, "down current held above the table");
}

void curve_local_slope()
{
    MonotoneCurve line({0.1, 0.2, 0.35, 0.5, 0.6}, {3.0, 3.2, 3.5, 3.8, 4.0});
    check_near(line.slope(0.27), 2.0, 1e-12, "slope of a straight table");
    check_near(line.value(0.8), 4.4, 1e-12, "end slope held beyond the table");
    check_near(line.value(0.0), 2.8, 1e-12, "end slope held below the table");
    check_near(line.inverse(3.3), 0.25, 1e-12, "inverse of a straight table");

    // y = x^2 at 0..4: the slope at the knot x = 3 is 6, the secant from 1 to 4 is 5
    MonotoneCurve square({0, 1, 2, 3, 4}, {0, 1, 4, 9, 16});
    check_near(square.slope(3.0), 6.0, 1e-12, "local slope at a knot");
    check(square.slope(2.5) > square.slope(1.5), "slope rises along a convex table");
}

void oscillator_plant()
{
    Characterisation c = read_characterisation(round_char);
    Oscillator ring(c);
    double f = ring.frequency(8, 0.30), k = ring.slope(8, 0.30), mid = ring.frequency(8, 0.35);
    check_near(k, 0.35 * 5.6e9 / 1.24, 0.01 * k, "band 8 slope from the table");

    ring.set_deviation({1.01, 1.0, false, 0.0});
    check_near(ring.frequency(8, 0.30), 1.01 * f, 1e-3, "ring 1% fast");
    ring.set_deviation({1.0, 2.0, false, 0.0});
    check_near(ring.frequency(8, 0.35), mid, 1e-3, "mid frequency kept under a slope change");
    check_near(ring.slope(8, 0.30), 2.0 * k, 1e-3, "slope doubled");
    check_near(ring.frequency(8, 0.30), mid + 2.0 * (f - mid), 1e-3, "frequency about mid doubled");
    ring.set_deviation({1.0, 1.0, true, 3.9e9});
    check_near(ring.frequency(8, 0.50), 3.9e9, 0.0, "stuck ring");
    check_near(ring.slope(8, 0.50), 0.0, 0.0, "stuck ring has no slope");

    ring.set_deviation({});
    check_near(ring.load(8, 0.30), 54.75e-15, 1e-21, "load on vctrl between points");
    check_near(ring.load(8, 0.60), 46e-15, 1e-21, "load on vctrl at the table's end");

    // A band the file leaves out is refused, never scaled from its neighbour.
    check(ring.characterised(8) && !ring.characterised(1), "bands 3 to 12 only");
    for (const auto& [what, call] : std::vector<std::pair<std::string, std::function<void()>>>{
             {"frequency", [&] { ring.frequency(1, 0.35); }},
             {"slope", [&] { ring.slope(13, 0.35); }},
             {"lock voltage", [&] { ring.vctrl_for(2, 5e9); }},
             {"load", [&] { ring.load(0, 0.35); }}}) {
        try {
            call();
            check(false, what + " of an uncharacterised band was given");
        } catch (const std::runtime_error& error) {
            std::string message = error.what();
            check(message.find("is not in the characterisation") != std::string::npos &&
                      message.find("holds bands 3 4 5 6 7 8 9 10 11 12") != std::string::npos,
                  what + " message '" + message + "'");
        }
    }
}

void divider_tap_eighth()
{
    Divider divider;
    divider.start(0.0, 16);
    std::vector<double> tap, div;
    for (int step = 0; step < 12; ++step) {
        const DividerMark mark = divider.next();
        if (mark.level)
            (mark.output == DividerOutput::tap ? tap : div).push_back(mark.phase);
        divider.pass(17);
    }
    check(div.size() == 2 && div[0] == 0.0 && div[1] == 16.0, "clk_div every 16 ring cycles, then 17 loaded");
    check(tap.size() == 4 && tap[1] == 8.0 && tap[2] == 16.0 && tap[3] == 24.5, "clk_tap every 8 cycles at N = 16");
}

void pfd_transfer_nearest()
{
    // Lines at trim 4 (0.2 and 0.5 V) and trim 12 (0.35 V) on the round
    // pump, whose current is 16.5 uA (4 + trim) at 0.35 V.
    std::string text = without(read_text(round_char), "pfd            8");
    text += "pfd 4 0.2 1e-15 100e-6 10e-12\npfd 4 0.5 3e-15 140e-6 20e-12\npfd 12 0.35 -2e-15 250e-6 15e-12\n";
    const Characterisation c = read_characterisation(write_case("pfd_nearest", text));
    const Pump pump(c);
    const PfdTransfer transfer(c, pump);

    PfdLine line = transfer.at(4, 0.35);
    check_near(line.offset_c, 2e-15, 1e-24, "midway in vctrl: offset");
    check_near(line.gain_a, 120e-6, 1e-15, "midway in vctrl: gain");
    check_near(line.span_s, 10e-12, 0.0, "the shorter span");
    line = transfer.at(4, 0.1);
    check_near(line.offset_c, 1e-15, 1e-24, "below the lines: the lower one");
    line = transfer.at(5, 0.6);
    check_near(line.gain_a, 140e-6 * pump.icp(5, 0.6) / pump.icp(4, 0.6), 1e-15, "above the lines, trim 5 from trim 4");
    line = transfer.at(11, 0.35);
    check_near(line.offset_c, -2e-15 * 15.0 / 16.0, 1e-24, "trim 11 from trim 12: offset scaled");
    check_near(line.gain_a, 250e-6 * 15.0 / 16.0, 1e-15, "trim 11 from trim 12: gain scaled");
    check_near(-line.offset_c / line.gain_a, 8e-12, 1e-18, "the zero kept");
    line = transfer.at(8, 0.35);
    check_near(line.gain_a, 120e-6 * 12.0 / 8.0, 1e-15, "tie between 4 and 12 goes to the lower trim");
}

void pfd_correction_span()
{
    // Inside the span the pair gives the line, outside it the timed slope.
    Characterisation c = read_characterisation(round_char);
    const Pump pump(c);
    const PfdTransfer transfer(c, pump);
    const double v = 0.15, up = pump.up(8, v), down = pump.down(8, v), reset = c.pfd_reset_s;
    for (double phase : {-15 * ps, -1 * ps, 0.0, 7 * ps, 19 * ps}) {
        const double total = pair_charge(0.0, phase, reset, up, down) + transfer.correction(8, v, phase, reset);
        check_near(total, 198e-6 * phase, 1e-22, "line at " + std::to_string(phase / ps) + " ps");
    }
    const double wide = pair_charge(0.0, 50 * ps, reset, up, down) + transfer.correction(8, v, 50 * ps, reset);
    check_near(wide, 198e-6 * 20 * ps + up * 30 * ps, 1e-22, "timed slope beyond the span");
}

// =============================================================================
// characterisation file
// =============================================================================

void char_reads_round()
{
    Characterisation c = read_characterisation(round_char);
    check(c.corner == "test", "corner");
    check_near(c.vdd_v, 0.70, 0.0, "vdd");
    check_near(c.fref_hz, 250e6, 0.0, "fref");
    check_near(c.r3_ohm, 14000, 0.0, "R3");
    check(c.ring.size() == 10 && c.ring.count(3) && c.ring.count(12), "ten bands");
    check(c.pump[15].size() == 3, "trim 15 at three points");
    check_near(c.pump[8][1].iup_a, 198e-6, 1e-12, "trim 8 up current at mid");
    check_near(c.preset_tau_s[0], 4.0e-9, 0.0, "C1 preset time constant");
    check_near(c.preset_tau_s[1], 3.5e-9, 0.0, "C2 preset time constant");
    check_near(c.preset_tau_s[2], 4.5e-9, 0.0, "vctrl preset time constant");
    check(c.pfd.size() == 1 && c.pfd[0].trim == 8, "one pfd line at trim 8");
    check_near(c.pfd[0].gain_a, 198e-6, 0.0, "pfd gain");
    check_near(c.pfd[0].span_s, 20e-12, 0.0, "pfd span");
    check(c.pfd_points.size() == 3, "three recorded transfer points");
}

void char_faults()
{
    const std::string good = read_text(round_char);
    check(!good.empty(), "round file read");

    try {
        read_characterisation("no_such_file.char");
        check(false, "missing file was accepted");
    } catch (const std::runtime_error&) {
    }
    expect_refused("garbled", replaced(good, "3700", "3.7k"), "not a number");
    expect_refused("unknown_key", good + "ring_gain 1 2\n", "unknown key");
    expect_refused("short_line", replaced(good, "tap_delay_s   40e-12", "tap_delay_s"), "needs 1 fields");
    expect_refused("long_line", replaced(good, "div_delay_s   60e-12", "div_delay_s   60e-12 1"), "needs 1 fields");
    expect_refused("no_reset", without(good, "pfd_reset_s"), "missing record 'pfd_reset_s'");
    expect_refused("no_trim_5", without(good, "pump           5 "), "pump trim 5");
    expect_refused("short_band", without(without(without(good, "ring           7  0.65"), "ring           7  0.55"),
                                         "ring           7  0.45"),
                   "ring band 7 has fewer than 5");
    expect_refused("no_pfd", without(good, "pfd            8"), "missing record 'pfd'");
    expect_refused("pfd_falling", replaced(good, "0  198e-6  20e-12", "0  -198e-6  20e-12"), "does not rise");
    expect_refused("pfd_twice", good + "pfd 8 0.35 1e-15 1e-4 1e-11\n", "pfd line given twice");
    expect_refused("pfd_point_order", good + "pfd_point 8 0.35 -30e-12 0\n", "pfd_point phase not strictly ascending");
    expect_refused("no_preset", without(good, "preset_tau_s"), "missing record 'preset_tau_s'");
    expect_refused("preset_short", replaced(good, "4.0e-9  3.5e-9  4.5e-9", "4.0e-9  3.5e-9"), "needs 3 fields");
    expect_refused("twice", good + "vdd_v 0.7\n", "given twice");
    expect_refused("band_16", good + "ring 16 0.3 5e9 50e-15\n", "code out of range");
    expect_refused("nan", replaced(good, "fref_hz       250e6", "fref_hz       nan"), "not a number");
    expect_refused("descending", replaced(good, "ring          10  0.45", "ring          10  0.25"),
                   "ring band 10 vctrl not strictly ascending");
    expect_refused("ring_no_load", replaced(good, "ring           9  0.35  4.308e9  53.0e-15", "ring           9  0.35  4.308e9"),
                   "'ring' needs 4 fields");
    expect_refused("ring_zero_load", replaced(good, "4.308e9  53.0e-15", "4.308e9  0"), "must be positive");
    expect_refused("varactor_line", good + "varactor_f 0.35 53e-15\n", "unknown key 'varactor_f'");
}

#ifdef LOOP_TESTS_SIM

// =============================================================================
// closed loop
// =============================================================================

bool lock_band_8(LoopSim& sim)
{
    sim.hold_reset(4);
    sim.run(4);     // reset synchroniser
    sim.write(reg_band, 0x88);
    sim.write(reg_trim, 0x88);
    sim.write(reg_ratio, 18);
    for (int cycle = 0; cycle < 3000; ++cycle) {
        sim.run(1);
        if (sim.lock())
            return true;
    }
    return false;
}

void sim_locks()
{
    Characterisation c = read_characterisation(round_char);
    LoopSim sim(c);
    check(lock_band_8(sim), "lock in band 8 at N = 18");
    sim.run(1500);
    check(sim.lock(), "lock held");
    check(sim.band() == 8 && sim.trim() == 8 && sim.ratio() == 18, "band, trim and ratio as written");
    check_near(sim.vctrl_v(), 0.33987342, 0.5e-3, "vctrl at the band's 4.5 GHz point");
    check(std::fabs(sim.last_phase_error_s()) < 2 * ps, "static phase under 2 ps");
    check(sim.restarts_seen() == 0, "no restart");
}

void sim_phase_step()
{
    // sampled linear loop, loop_expected.py
    const std::vector<std::pair<int, double>> expected = {
        {0, -10.0},     {1, -8.79357},  {2, -6.88303},  {3, -4.91763},   {4, -3.19751},  {5, -1.82041},
        {6, -0.78293},  {7, -0.0382771}, {8, 0.472969}, {9, 0.807817},   {10, 1.01467},  {11, 1.13176},
        {15, 1.16881},  {20, 0.97277},  {25, 0.789685}, {30, 0.641566},  {35, 0.521618}, {40, 0.424157},
        {45, 0.344911}, {50, 0.28047},  {60, 0.185458}, {80, 0.0810894}, {100, 0.0354554}, {120, 0.0155025}};

    Characterisation c = read_characterisation(round_char);
    LoopSim sim(c);
    check(lock_band_8(sim), "lock before the step");
    sim.run(3000);
    double baseline = 0.0;
    for (int cycle = 0; cycle < 16; ++cycle) {
        sim.run(1);
        baseline += sim.last_phase_error_s() / 16;
    }

    double before = sim.vctrl_v();
    sim.shift_reference(10 * ps);
    std::vector<double> error;
    for (int cycle = 0; cycle <= 120; ++cycle) {
        sim.run(1);
        error.push_back((sim.last_phase_error_s() - baseline) / ps);
        if (cycle == 3)
            check(sim.vctrl_v() < before - 0.1e-3, "a later reference lowers vctrl");
    }
    for (const auto& [cycle, value] : expected)
        check_near(error[cycle], value, 0.15, "error " + std::to_string(cycle) + " cycles after a 10 ps step");
    check(sim.lock(), "lock kept through a 10 ps step");
}

void sim_step_phase()
{
    Characterisation c = read_characterisation(round_char);
    StepSetup setup;
    setup.band = 8;
    setup.step_cycles = 40;
    StepRun run = run_step(c, setup);
    check(run.locked, "lock before the step");
    // With no search the counts fall at another window phase, 271 and 307, so
    // d = 36 and round(1512000 x 18 / (28300 x 36)) - 13 = round(26.71) - 13 = 14.
    check(run.band == 8 && run.trim_before == 14, "band held and trim 14 from the logic, not " + std::to_string(run.trim_before));
    check(run.step_cycle == setup.lock_cycles + 1, "step on the edge after the cycles in lock");
    check(static_cast<int>(run.cycles.size()) == setup.lock_cycles + setup.step_cycles, "one entry a cycle");
    const double before = run.cycles[run.step_cycle - 2].error_s;
    check_near((run.cycles[run.step_cycle - 1].error_s - before) / ps, -20.0, 0.01, "first stepped edge 20 ps later");
    for (const auto& entry : run.cycles)
        check(entry.lock && entry.ratio == 18, "lock and ratio kept through the step");
}

void sim_step_ratio()
{
    // Band 7 puts 4.75 GHz in the middle half of the window (e = 0 of d = 36),
    // so the band is kept, while band 8 would be recalibrated (e = 30 of d = 36).
    Characterisation c = read_characterisation(round_char);
    StepSetup setup;
    setup.kind = StepKind::ratio;
    setup.band = 7;
    setup.step_cycles = 100;
    StepRun run = run_step(c, setup);
    check(run.locked, "lock before the step");
    int first_19 = 0;
    for (const auto& entry : run.cycles)
        if (entry.ratio == 19 && !first_19)
            first_19 = entry.cycle;
    check(first_19 == run.step_cycle + 1, "RATIO taken at the edge after the write");

    // One ring cycle more in the first divider period at N = 19, 1/(19 fref)
    // at the 4.5 GHz lock point.
    const double before = run.cycles[first_19 - 1].error_s;
    check_near((run.cycles[first_19 + 1].error_s - before) / ps, 222.2, 2.0, "DIV one ring cycle later");
    check(run.cycles.back().lock, "lock again by the end");
    check(run.cycles.back().vctrl_v > run.vctrl_before_v + 0.1, "vctrl raised for 4.75 GHz");
}

void sim_step_both()
{
    Characterisation c = read_characterisation(round_char);
    StepSetup setup;
    setup.kind = StepKind::both;
    setup.band = 7;
    setup.phase_cycles = 30;
    setup.step_cycles = 100;
    StepRun run = run_step(c, setup);
    check(run.locked, "lock before the steps");
    check(run.ratio_step_cycle == run.step_cycle + setup.phase_cycles, "RATIO written after the phase cycles");
    check(static_cast<int>(run.cycles.size()) == setup.lock_cycles + setup.phase_cycles + setup.step_cycles,
          "one entry a cycle");
    const double before = run.cycles[run.step_cycle - 2].error_s;
    check_near((run.cycles[run.step_cycle - 1].error_s - before) / ps, -20.0, 0.01, "first stepped edge 20 ps later");
    int first_19 = 0;
    for (const auto& entry : run.cycles) {
        if (entry.cycle < run.ratio_step_cycle)
            check(entry.lock && entry.ratio == 18, "lock and ratio kept through the phase step");
        if (entry.ratio == 19 && !first_19)
            first_19 = entry.cycle;
    }
    check(first_19 == run.ratio_step_cycle + 1, "RATIO taken at the edge after the write");
    check(run.cycles.back().lock, "lock again by the end");
}

double locked_phase(const Characterisation& c)
{
    LoopSim sim(c);
    check(lock_band_8(sim), "lock in band 8");
    sim.run(3000);
    return sim.last_phase_error_s();
}

void sim_step_start()
{
    // Started 20 mV above the settled vctrl and 15 ps from the settled error,
    // the loop returns to both, and the none kind records the same cycles.
    Characterisation c = read_characterisation(round_char);
    StepSetup setup;
    setup.kind = StepKind::none;
    setup.band = 8;
    setup.step_cycles = 290;
    StepRun settled = run_step(c, setup);
    check(settled.locked, "lock before the record");
    check(static_cast<int>(settled.cycles.size()) == setup.lock_cycles + setup.step_cycles, "one entry a cycle");
    check_near((settled.cycles.back().error_s - settled.error_before_s) / ps, 0.0, 0.05, "no step, no change");

    setup.set_vctrl = true;
    setup.start_vctrl_v = settled.vctrl_before_v + 0.02;
    setup.set_error = true;
    setup.start_error_s = settled.error_before_s + 15 * ps;
    StepRun started = run_step(c, setup);
    check_near(started.cycles.front().error_s / ps, setup.start_error_s / ps, 1.0, "first error at the start error");
    check(started.cycles.front().vctrl_v > settled.vctrl_before_v + 0.01, "vctrl starts high");
    check_near(started.cycles.back().vctrl_v, settled.vctrl_before_v, 0.002, "vctrl returns");
    check_near(started.cycles.back().error_s / ps, settled.error_before_s / ps, 0.5, "error returns");
    for (const auto& entry : started.cycles)
        check(entry.lock && entry.trim == settled.trim_before, "lock and trim kept from the start state");
}

void sim_pfd_offset()
{
    // 1 fC of offset shifts the lock by -1 fC / gain
    const std::string text = replaced(read_text(round_char), "8  0.35  0  198e-6", "8  0.35  1e-15  198e-6");
    double plain = locked_phase(read_characterisation(round_char));
    double offset = locked_phase(read_characterisation(write_case("pfd_offset", text)));
    check_near((offset - plain) / ps, -1e-15 / 198e-6 / ps, 0.1, "lock moved by the transfer's offset");
}

void sim_pfd_gain()
{
    // The lock sits where the line crosses zero, -2 fC / 150 uA, and not at
    // the -10.1 ps that the pump's 198 uA would give.
    const std::string text = replaced(read_text(round_char), "8  0.35  0  198e-6", "8  0.35  2e-15  150e-6");
    double plain = locked_phase(read_characterisation(round_char));
    double moved = locked_phase(read_characterisation(write_case("pfd_gain", text)));
    check_near((moved - plain) / ps, -2e-15 / 150e-6 / ps, 0.15, "lock at the line's zero");
}

void sim_coldstart_trace()
{
    // Release falls on a falling clk_ref edge, so the rising edges come at
    // (k + 1/2) periods after it, and the run stops half a period after the
    // edge that raises lock.
    const double period = 4 * ns;
    std::string command = std::string(MODEL_TOOL) + " coldstart " + round_char +
                          " --ratio 18 --trace coldstart_trace.txt > coldstart_trace.out 2> /dev/null";
    check(std::system(command.c_str()) == 0, "coldstart at N = 18 runs");

    std::istringstream printed(read_text("coldstart_trace.out"));
    double lock_time = 0.0;
    std::string line;
    while (std::getline(printed, line))
        if (line.rfind("coldstart_n18_us = ", 0) == 0)
            lock_time = std::stod(line.substr(19)) * 1e-6;
    check(lock_time > 0.0, "cold start time printed");

    std::istringstream lines(read_text("coldstart_trace.txt"));
    std::getline(lines, line);
    check(line == "# time_from_release_s band trim vctrl_v lock", "trace header");

    std::vector<double> time, vctrl;
    std::vector<int> bands;
    int band = -1, trim = -1, locks = 0;
    bool lock = false;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        double t, v;
        int flag;
        words >> t >> band >> trim >> v >> flag;
        check(!words.fail(), "trace line read: " + line);
        time.push_back(t);
        vctrl.push_back(v);
        if (bands.empty() || bands.back() != band)
            bands.push_back(band);
        lock = flag == 1;
        locks += flag;
    }
    check(!time.empty(), "trace has lines");
    if (time.empty())
        return;

    // ---- one line a rising edge from release -----------------------------------
    check(std::lround(lock_time / period) == static_cast<long>(time.size()), "one line a reference cycle");
    double worst = 0.0;
    for (std::size_t k = 0; k < time.size(); ++k)
        worst = std::max(worst, std::fabs(time[k] - (k + 0.5) * period));
    check_near(worst, 0.0, 1e-15, "every line on a rising edge from release");
    check_near(time.back(), lock_time - period / 2, 1e-15, "last line on the lock edge");
    check(lock && locks == 1, "lock on the last line only");

    // ---- presets, search and lock point ------------------------------------------
    // Band 8 reads 272 and 307 (271.3 and 306.7 from its curve), so d = 35 and
    // e = 576 - 579 = -3. The preset is 32 + round(16 x -3 / 35) = 31, 0.3390625 V,
    // and the trim round(1512000 x 18 / (28300 x 35)) - 13 = 14.
    auto lines_at = [&](double v, double tolerance) {
        return std::count_if(vctrl.begin(), vctrl.end(), [&](double x) { return std::fabs(x - v) <= tolerance; });
    };
    check_near(vctrl.front(), 0.35, 1e-9, "preset to 0.50 vdd at release");
    check(lines_at(0.175, 0.2e-3) >= 128, "two-point count at 0.25 vdd");
    check(lines_at(0.525, 0.2e-3) >= 128, "two-point count at 0.75 vdd");
    check(lines_at(0.3390625, 0.01e-3) >= 3, "final preset at code 31");
    check(bands == std::vector<int>({8, 12, 10, 9, 8}), "binary search from band 8, nearer of 9 and 8 kept");
    check(band == 8 && trim == 14, "band 8 and the logic's trim 14 at lock");
    check_near(vctrl.back(), 0.33987342, 1e-3, "vctrl at the band's 4.5 GHz point");
}

void sim_band_left_out()
{
    // The search at N = 18 tries band 12 second, which this file leaves out.
    LoopSim sim(read_characterisation(write_case("no_band_12", without(read_text(round_char), "ring          12"))));
    sim.hold_reset(4);
    sim.run(4);
    sim.write(reg_ratio, 18);
    try {
        sim.run(600);
        check(false, "the loop ran in band 12 without its ring points");
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        check(message.find("runs in band 12") != std::string::npos &&
                  message.find("leaves that band out") != std::string::npos,
              "message '" + message + "'");
    }
}

void sim_sweep_outside_window()
{
    // Band 9 is bent flat below 0.175 V, so at N = 17 its counts (272 and
    // 320, e = -48 of d = 48) put the line's lock inside the window at
    // 0.175 V while the ring reaches 4.25 GHz at 0.1414 V. A recalibration
    // into band 9 then locks outside the window, and the sweep must fail.
    std::string text = without(read_text(round_char), "ring           9 ");
    for (const char* line : {"ring 9 0.05 4.230e9 60.0e-15", "ring 9 0.15 4.2515e9 60.0e-15",
                             "ring 9 0.175 4.2555e9 59.125e-15", "ring 9 0.25 4.30e9 56.5e-15",
                             "ring 9 0.35 4.37e9 53.0e-15", "ring 9 0.45 4.65e9 49.5e-15",
                             "ring 9 0.525 5.005e9 46.875e-15", "ring 9 0.55 5.10e9 46.0e-15",
                             "ring 9 0.65 5.40e9 46.0e-15"})
        text += std::string(line) + "\n";
    std::string path = write_case("bent_band_9", text);
    std::string command = std::string(MODEL_TOOL) + " sweep " + path + " > sweep_bent.out 2> sweep_bent.err";
    int raw = std::system(command.c_str());
    check(WIFEXITED(raw) && WEXITSTATUS(raw) == 1, "sweep exits 1");
    check(read_text("sweep_bent.out").find("lock_outside_window = 3\n") != std::string::npos, "three locks outside");
    std::string errors = read_text("sweep_bent.err");
    check(errors.find("locks in band 9 at N = 17 at 0.1414") != std::string::npos &&
              errors.find("outside the window of 0.15 to 0.55 V") != std::string::npos,
          "each lock outside named: " + errors);
}

void sim_cli_faults()
{
    auto status = [](const std::string& arguments) {
        std::string command = std::string(MODEL_TOOL) + " " + arguments + " > /dev/null 2>&1";
        int raw = std::system(command.c_str());
        return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    };
    std::string garbled = write_case("cli_garbled", replaced(read_text(round_char), "250e6", "250MHz"));
    check(status("sweep no_such_file.char") != 0, "sweep of a missing file fails");
    check(status("coldstart " + garbled) != 0, "coldstart of a garbled file fails");
    check(status("logic " + garbled) != 0, "logic of a garbled file fails");
    check(status("bogus " + round_char) != 0, "unknown command fails");
}

#endif

const std::map<std::string, std::function<void()>> cases = {
    {"filter_charge", filter_charge},
    {"filter_two_node", filter_two_node},
    {"filter_preset", filter_preset},
    {"margin_plan_loop", margin_plan_loop},
    {"margin_without_delay", margin_without_delay},
    {"margin_high_gain", margin_high_gain},
    {"margin_known_n16", margin_known_n16},
    {"margin_known_n20", margin_known_n20},
    {"extremes_both_orders", extremes_both_orders},
    {"pfd_swapped_edges", pfd_swapped_edges},
    {"pfd_transfer_nearest", pfd_transfer_nearest},
    {"pfd_correction_span", pfd_correction_span},
    {"filter_preset_per_node", filter_preset_per_node},
    {"pump_tables", pump_tables},
    {"curve_local_slope", curve_local_slope},
    {"oscillator_plant", oscillator_plant},
    {"divider_tap_eighth", divider_tap_eighth},
    {"char_reads_round", char_reads_round},
    {"char_faults", char_faults},
#ifdef LOOP_TESTS_SIM
    {"sim_locks", sim_locks},
    {"sim_phase_step", sim_phase_step},
    {"sim_step_phase", sim_step_phase},
    {"sim_step_ratio", sim_step_ratio},
    {"sim_step_both", sim_step_both},
    {"sim_step_start", sim_step_start},
    {"sim_pfd_offset", sim_pfd_offset},
    {"sim_pfd_gain", sim_pfd_gain},
    {"sim_coldstart_trace", sim_coldstart_trace},
    {"sim_band_left_out", sim_band_left_out},
    {"sim_sweep_outside_window", sim_sweep_outside_window},
    {"sim_cli_faults", sim_cli_faults},
#endif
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
        std::cerr << "usage: loop_tests CASE | --list\n";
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
