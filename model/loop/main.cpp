// =============================================================================
// main.cpp    bobriq-model: sweep, cold start, steps and logic bench
// =============================================================================

#include "bobriq_constants.hpp"
#include "characterisation.hpp"
#include "jitter.hpp"
#include "linear_loop.hpp"
#include "loop_sim.hpp"
#include "oscillator.hpp"
#include "pfd_pump.hpp"
#include "step.hpp"

#ifdef BOBRIQ_HAS_LOGIC_BENCH
#include "logic_bench.hpp"
#endif

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace bobriq;

namespace {

constexpr int  ratio_low         = 16;
constexpr int  ratio_high        = 20;
constexpr int  ratio_write_cycle = 50;     // latest RATIO write after release
constexpr long lock_limit_cycles = 6000;
constexpr int  reset_cycles      = 4;
constexpr int  release_cycles    = 4;      // the logic's reset synchroniser
constexpr int  settle_cycles     = 500;

void print(const std::string& name, double value)
{
    std::cout << name << " = " << value << '\n';
}

// Runs until the lock flag rises, one reference cycle at a time.
bool run_to_lock(LoopSim& sim, long limit)
{
    for (long cycle = 0; cycle < limit; ++cycle) {
        sim.run(1);
        if (sim.lock())
            return true;
    }
    return false;
}

// =============================================================================
// linear loop at a lock point
// =============================================================================

struct LockPoint {
    int    band, trim, ratio;
    double vctrl_v, vctrl_sim_v;
};

LoopFigures loop_at(const Characterisation& c, const Oscillator& ring, const Pump& pump, const LockPoint& point)
{
    // The phase detector's gain is the slope of the measured charge per pulse
    // pair about zero phase, which is the pump current less what the PFD's
    // edges lose, at the trim and vctrl of the lock.
    const PfdTransfer transfer(c, pump);
    LinearLoop loop{};
    loop.icp_a = transfer.at(point.trim, point.vctrl_v).gain_a;
    loop.kvco_hz_per_v = ring.slope(point.band, point.vctrl_v);
    loop.ratio = point.ratio;
    loop.filter = filter_values(c);
    loop.filter.c3_f += ring.load(point.band, point.vctrl_v);
    loop.delay_s = 0.5 / c.fref_hz;
    return analyse(loop);
}

struct SweepTotals {
    Extremes bandwidth, margin, bandwidth_3db, peaking, lock_error;
    std::vector<LockPoint> points;
    long     unlocked = 0, lost = 0, outside_window = 0, kept_band = 0;
};

void add_loop(SweepTotals& totals, const Characterisation& c, const Oscillator& ring, const Pump& pump,
              LoopSim& sim, int ratio, const std::string& how)
{
    // settled a while, so that the event model's vctrl can be held against
    // the lock point found from the ring's curve
    sim.run(settle_cycles);
    if (!sim.lock())
        ++totals.lost;
    LockPoint point{sim.band(), sim.trim(), ratio, 0.0, sim.vctrl_v()};
    point.vctrl_v = ring.vctrl_for(point.band, ratio * c.fref_hz);
    if (point.vctrl_v < ring.window_low() || point.vctrl_v > ring.window_high()) {
        std::cerr << "sweep: " << how << " locks in band " << point.band << " at N = " << ratio << " at "
                  << point.vctrl_v << " V, outside the window of " << ring.window_low() << " to "
                  << ring.window_high() << " V\n";
        ++totals.outside_window;
    }
    LoopFigures figures = loop_at(c, ring, pump, point);
    std::cerr << "loop " << how << ": band " << point.band << " N " << ratio << " trim " << point.trim << " vctrl "
              << point.vctrl_v << " V Kvco " << ring.slope(point.band, point.vctrl_v) / 1e9 << " GHz/V Icp "
              << pump.icp(point.trim, point.vctrl_v) * 1e6 << " uA gain " << PfdTransfer(c, pump).at(point.trim, point.vctrl_v).gain_a * 1e6
              << " uA bw " << figures.bandwidth_hz / 1e6 << " MHz pm "
              << figures.phase_margin_deg << " deg\n";
    totals.bandwidth.add(figures.bandwidth_hz);
    totals.margin.add(figures.phase_margin_deg);
    totals.bandwidth_3db.add(figures.bandwidth_3db_hz);
    totals.peaking.add(figures.peaking_db);
    totals.lock_error.add(std::fabs(point.vctrl_sim_v - point.vctrl_v));
    totals.points.push_back(point);
}

void print_point(const std::string& name, const std::vector<LockPoint>& points, long index)
{
    const LockPoint& point = points.at(index);
    print(name + "_band", point.band);
    print(name + "_ratio", point.ratio);
    print(name + "_trim", point.trim);
    print(name + "_vctrl_v", point.vctrl_v);
}

// =============================================================================
// sweep
// =============================================================================

int sweep(const Characterisation& c)
{
    Oscillator ring(c);
    Pump pump(c);
    SweepTotals totals;
    long forced = 0, writes = 0;

    // ---- every characterised band that holds a target, band held by BAND bit 7
    for (int ratio = ratio_low; ratio <= ratio_high; ++ratio) {
        for (const auto& entry : c.ring) {
            int band = entry.first;
            if (!ring.holds(band, ratio * c.fref_hz))
                continue;
            LoopSim sim(c);
            sim.hold_reset(reset_cycles);
            sim.run(release_cycles);
            sim.write(reg_band, 0x80 | band);
            sim.write(reg_ratio, ratio);
            ++forced;
            if (!run_to_lock(sim, lock_limit_cycles)) {
                std::cerr << "sweep: no lock in band " << band << " at N = " << ratio << '\n';
                ++totals.unlocked;
                continue;
            }
            add_loop(totals, c, ring, pump, sim, ratio, "band held");
        }
    }

    // ---- RATIO written while locked, after the logic's own search --------------
    for (int ratio = ratio_low; ratio <= ratio_high; ++ratio) {
        for (int next = ratio_low; next <= ratio_high; ++next) {
            if (next == ratio)
                continue;
            LoopSim sim(c);
            sim.hold_reset(reset_cycles);
            sim.run(release_cycles);
            sim.write(reg_ratio, ratio);
            if (!run_to_lock(sim, lock_limit_cycles)) {
                std::cerr << "sweep: no lock at N = " << ratio << '\n';
                ++totals.unlocked;
                continue;
            }
            int band = sim.band();
            long restarts = sim.restarts_seen();
            sim.write(reg_ratio, next);
            sim.run(2);
            ++writes;
            if (!run_to_lock(sim, lock_limit_cycles)) {
                std::cerr << "sweep: no lock after RATIO " << ratio << " to " << next << '\n';
                ++totals.unlocked;
                continue;
            }
            bool kept = sim.band() == band && sim.restarts_seen() == restarts;
            if (kept)
                ++totals.kept_band;
            add_loop(totals, c, ring, pump, sim, next,
                     "RATIO " + std::to_string(ratio) + " to " + std::to_string(next) + (kept ? " kept" : " recalibrated"));
        }
    }

    // ---- figures ------------------------------------------------------------------
    if (totals.bandwidth.count == 0)
        throw std::runtime_error("sweep: no loop reached lock");
    print("bw_min_mhz", totals.bandwidth.min / 1e6);
    print("bw_max_mhz", totals.bandwidth.max / 1e6);
    print("pm_min_deg", totals.margin.min);
    print("bw3db_min_mhz", totals.bandwidth_3db.min / 1e6);
    print("bw3db_max_mhz", totals.bandwidth_3db.max / 1e6);
    print("peaking_max_db", totals.peaking.max);
    print_point("bw_min", totals.points, totals.bandwidth.min_index);
    print_point("bw_max", totals.points, totals.bandwidth.max_index);
    print_point("pm_min", totals.points, totals.margin.min_index);
    print("loops", static_cast<double>(totals.bandwidth.count));
    print("forced_band_loops", static_cast<double>(forced));
    print("ratio_writes", static_cast<double>(writes));
    print("ratio_writes_kept_band", static_cast<double>(totals.kept_band));
    print("lock_vctrl_error_max_mv", totals.lock_error.max * 1e3);
    print("unlocked", static_cast<double>(totals.unlocked));
    print("lock_lost_after_lock", static_cast<double>(totals.lost));
    print("lock_outside_window", static_cast<double>(totals.outside_window));

    // A loop that never locked has no figures, so the extremes above would be
    // incomplete, and one that locks outside the window has no margin left.
    if (totals.unlocked || totals.lost || totals.outside_window) {
        std::cerr << "sweep: " << totals.unlocked + totals.lost << " runs without lock, " << totals.outside_window
                  << " locked outside the control window\n";
        return 1;
    }
    return 0;
}

// =============================================================================
// cold start
// =============================================================================

struct ColdStart {
    bool   locked = false;
    bool   band_moved = false;
    double time_s = 0.0;
    double lock_vctrl_v = 0.0;
    std::string trace;
};

ColdStart cold_start(const Characterisation& c, int ratio, const Plant& plant)
{
    LoopSim sim(c, plant);
    sim.hold_reset(reset_cycles);
    double release = sim.time_s();

    std::ostringstream trace;
    trace.precision(9);
    trace << "# time_from_release_s band trim vctrl_v lock\n";
    sim.trace(&trace, release);

    sim.run(ratio_write_cycle - 1);
    sim.write(reg_ratio, ratio);     // on the 50th rising clk_ref edge after release

    // A band change on leaving the 0.75 vdd count of step 3 is the band move.
    ColdStart result;
    int band = sim.band();
    bool high_point = false;
    for (long cycle = 0; cycle < lock_limit_cycles; ++cycle) {
        sim.run(1);
        if (high_point && sim.band() != band)
            result.band_moved = true;
        band = sim.band();
        high_point = sim.preset_en() && sim.preset_code() == package::PRESET_HIGH;
        if (sim.lock()) {
            result.locked = true;
            break;
        }
        if (sim.failed())
            break;
    }
    result.time_s = sim.time_s() - release;
    result.lock_vctrl_v = sim.vctrl_v();
    result.trace = trace.str();
    return result;
}

int coldstart(const Characterisation& c, const std::string& trace_path, int only_ratio)
{
    std::vector<int> ratios;
    for (int ratio = ratio_low; ratio <= ratio_high; ++ratio)
        if (only_ratio == 0 || ratio == only_ratio)
            ratios.push_back(ratio);

    // ---- plain cold starts ----------------------------------------------------------
    Extremes times;
    std::vector<std::string> traces;
    int failures = 0;
    for (int ratio : ratios) {
        ColdStart run = cold_start(c, ratio, Plant{});
        if (!run.locked) {
            std::cerr << "coldstart: no lock at N = " << ratio << '\n';
            ++failures;
            continue;
        }
        print("coldstart_n" + std::to_string(ratio) + "_us", run.time_s * 1e6);
        times.add(run.time_s);
        traces.push_back(run.trace);
    }

    // ---- band moved in step 3 ---------------------------------------------------------
    // The file's ring never misses a target from its nearest band, so the move
    // is forced by a plant: the slope about mid is cut and the ring scaled
    // until the two-point line of the searched band falls short of the target.
    // Every plant of the scan that moves the band and locks inside the control
    // window counts, and the slowest is reported. The shallow cuts are needed
    // at ss, where adjacent bands overlap by under half a step, so a deep cut
    // leaves the target beyond the reach of both bands and calibration fails.
    const int move_ratio = only_ratio ? only_ratio : 18;
    Oscillator ring(c);
    Extremes move_time;
    Plant move_plant;
    long moved_outside = 0;
    for (double slope : {0.9, 0.75, 0.6, 0.5, 0.35, 0.25}) {
        for (int step = 0; step <= 80; ++step) {
            Plant plant;
            plant.kvco_scale = slope;
            plant.ring_scale = 0.90 + 0.0025 * step;
            ColdStart run = cold_start(c, move_ratio, plant);
            if (!run.band_moved || !run.locked)
                continue;
            if (run.lock_vctrl_v < ring.window_low() || run.lock_vctrl_v > ring.window_high()) {
                ++moved_outside;
                continue;
            }
            move_time.add(run.time_s);
            if (move_time.max_index == move_time.count - 1)
                move_plant = plant;
        }
    }

    // ---- figures ------------------------------------------------------------------------
    // The cold start is the slower of the plain and band-moved starts, so a
    // run without a band-moved start has no figure.
    if (times.count > 0)
        print("coldstart_plain_us", times.max * 1e6);
    print("coldstart_failures", failures);
    print("band_move_cases", static_cast<double>(move_time.count));
    print("band_move_locked_outside_window", static_cast<double>(moved_outside));
    if (move_time.count > 0) {
        print("coldstart_band_move_us", move_time.max * 1e6);
        print("band_move_kvco_scale", move_plant.kvco_scale);
        print("band_move_ring_scale", move_plant.ring_scale);
    } else {
        std::cerr << "coldstart: no plant of the scan moved the band in step 3 and locked in the window\n";
    }
    if (times.count > 0 && move_time.count > 0)
        print("coldstart_us", std::max(times.max, move_time.max) * 1e6);

    if (!trace_path.empty()) {
        std::ofstream out(trace_path);
        if (times.count > 0)
            out << traces[times.max_index];
        if (!out)
            throw std::runtime_error("cannot write trace " + trace_path);
    }
    return failures || times.count == 0 || move_time.count == 0 ? 1 : 0;
}

// =============================================================================
// step
// =============================================================================

// Prints the state before the step and writes one line a reference cycle.
int step(const Characterisation& c, const StepSetup& setup, const std::string& trace_path)
{
    StepRun run = run_step(c, setup);
    if (!run.locked) {
        std::cerr << "step: no lock in band " << setup.band << " at N = " << setup.ratio << '\n';
        return 1;
    }
    print("step_band", run.band);
    print("step_trim", run.trim_before);
    print("step_vctrl_v", run.vctrl_before_v);
    print("step_settled_error_ps", run.error_before_s * 1e12);
    print("step_cycle", run.step_cycle);
    if (setup.kind == StepKind::both)
        print("ratio_step_cycle", run.ratio_step_cycle);

    std::ofstream out(trace_path);
    out.precision(9);
    out << "# cycle error_ps vctrl_v trim ratio lock\n";
    bool lost = false;
    bool phase_lost = false;
    for (const auto& entry : run.cycles) {
        if (!run.ratio_step_cycle || entry.cycle < run.ratio_step_cycle)
            phase_lost = phase_lost || !entry.lock;
        out << entry.cycle << ' ' << entry.error_s * 1e12 << ' ' << entry.vctrl_v << ' ' << entry.trim << ' '
            << entry.ratio << ' ' << (entry.lock ? 1 : 0) << '\n';
        lost = lost || !entry.lock;
    }
    if (!out)
        throw std::runtime_error("cannot write trace " + trace_path);
    print("step_lock_lost", lost ? 1 : 0);
    if (setup.kind == StepKind::both)
        print("phase_lock_lost", phase_lost ? 1 : 0);
    return 0;
}

// =============================================================================
// logic bench
// =============================================================================

int logic(const Characterisation& c)
{
#ifdef BOBRIQ_HAS_LOGIC_BENCH
    LogicBenchResult result = run_logic_bench(c, std::cout);
    print("failures", result.failures);
    print("cases", result.cases);
    return 0;
#else
    (void)c;
    std::cerr << "logic: model/logic/logic_bench.hpp was not present at build time\n";
    return 1;
#endif
}

int usage();

// step CHAR KIND OPTIONS
int step_main(const Characterisation& c, const std::vector<std::string>& args)
{
    StepSetup setup;
    const std::string& kind = args[2];
    if (kind == "none")
        setup.kind = StepKind::none;
    else if (kind == "ratio")
        setup.kind = StepKind::ratio;
    else if (kind == "both")
        setup.kind = StepKind::both;
    else if (kind != "phase")
        return usage();

    std::string trace_path;
    for (size_t i = 3; i < args.size(); i += 2) {
        if (i + 1 >= args.size())
            return usage();
        const std::string& option = args[i];
        const std::string& text = args[i + 1];
        if (option == "--trace") {
            trace_path = text;
            continue;
        }
        char* end = nullptr;
        if (option == "--vctrl" || option == "--phase-ps") {
            double value = std::strtod(text.c_str(), &end);
            if (text.empty() || *end || !std::isfinite(value))
                return usage();
            if (option == "--vctrl" && value > 0.0 && value < c.vdd_v)
                setup.set_vctrl = true, setup.start_vctrl_v = value;
            else if (option == "--phase-ps" && std::fabs(value) < 500.0)
                setup.set_error = true, setup.start_error_s = value * 1e-12;
            else
                return usage();
            continue;
        }
        long value = std::strtol(text.c_str(), &end, 10);
        if (text.empty() || *end)
            return usage();
        if (option == "--band" && value >= 0 && value <= 15)
            setup.band = static_cast<int>(value);
        else if (option == "--ratio" && value >= ratio_low && value <= ratio_high)
            setup.ratio = static_cast<int>(value);
        else if (option == "--cycles" && value >= 10 && value <= 2000)
            setup.step_cycles = static_cast<int>(value);
        else if (option == "--lock-cycles" && value >= 1 && value <= 2000)
            setup.lock_cycles = static_cast<int>(value);
        else if (option == "--phase-cycles" && value >= 10 && value <= 2000 && setup.kind == StepKind::both)
            setup.phase_cycles = static_cast<int>(value);
        else
            return usage();
    }
    if (trace_path.empty())
        return usage();
    if ((setup.kind == StepKind::ratio || setup.kind == StepKind::both) && setup.ratio == ratio_high)
        return usage();
    setup.ratio_after = setup.ratio + 1;
    return step(c, setup, trace_path);
}

int usage()
{
    std::cerr << "usage: bobriq-model sweep CHAR\n"
                 "       bobriq-model coldstart CHAR [--trace FILE] [--ratio N]\n"
                 "       bobriq-model step CHAR none|phase|ratio|both --band B --ratio N --trace FILE [--cycles K]\n"
                 "            [--lock-cycles K] [--phase-cycles K] [--vctrl V] [--phase-ps PS]\n"
                 "       bobriq-model logic CHAR\n"
                 "       bobriq-model jitter CHAR --lock | NOISE [--table FILE]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.size() < 2)
        return usage();
    const std::string command = args[0];
    try {
        Characterisation c = read_characterisation(args[1]);
        if (command == "sweep" && args.size() == 2)
            return sweep(c);
        if (command == "logic" && args.size() == 2)
            return logic(c);
        if (command == "jitter")
            return jitter_main(c, args);
        if (command == "step" && args.size() >= 3)
            return step_main(c, args);
        if (command == "coldstart") {
            std::string trace_path;
            int ratio = 0;
            for (size_t i = 2; i < args.size(); ++i) {
                if (args[i] == "--trace" && i + 1 < args.size()) {
                    trace_path = args[++i];
                } else if (args[i] == "--ratio" && i + 1 < args.size()) {
                    char* end = nullptr;
                    long value = std::strtol(args[++i].c_str(), &end, 10);
                    if (*end || value < ratio_low || value > ratio_high)
                        return usage();
                    ratio = static_cast<int>(value);
                } else {
                    return usage();
                }
            }
            return coldstart(c, trace_path, ratio);
        }
        return usage();
    } catch (const std::exception& error) {
        std::cerr << "bobriq-model: " << error.what() << '\n';
        return 1;
    }
}
