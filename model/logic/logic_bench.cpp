// =============================================================================
// logic_bench.cpp    Self-checking cases of the logic around the loop
// =============================================================================

#include "logic_bench.hpp"

#include "calibration.hpp"
#include "loop_sim.hpp"
#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <exception>
#include <functional>
#include <iomanip>
#include <memory>
#include <ostream>
#include <sstream>
#include <string>
#include <vector>

namespace bobriq {

namespace {

// ---- registers and limits ----------------------------------------------------
constexpr int    addr_ratio      = 0;
constexpr int    addr_band       = 1;
constexpr int    addr_trim       = 2;
constexpr int    addr_status     = 3;
constexpr int    status_refused  = 8;
constexpr int    write_cycle     = 50;       // latest RATIO write after release
constexpr double lock_limit_s    = 3e-6;
constexpr double window_margin_v = 0.15;
constexpr int    slip_grace      = 8;        // cycles for the detector to drop lock
constexpr int    hold_cycles     = 400;
constexpr int    clear_cycles    = 4096;

std::string text(double value, int digits = 4)
{
    std::ostringstream s;
    s << std::setprecision(digits) << value;
    return s.str();
}

// =============================================================================
// bench bookkeeping
// =============================================================================

class Bench {
public:
    Bench(const Characterisation& c, std::ostream& out) : c(c), out_(out) {}

    const Characterisation& c;
    int failures = 0;
    int cases = 0;

    void begin(const std::string& name)
    {
        ++cases;
        out_ << "case " << name << '\n';
    }

    bool check(const std::string& what, bool ok, const std::string& detail = "")
    {
        if (!ok)
            ++failures;
        out_ << "  " << (ok ? "pass " : "FAIL ") << what;
        if (!detail.empty())
            out_ << " (" << detail << ')';
        out_ << '\n';
        return ok;
    }

    void note(const std::string& line) { out_ << "  note " << line << '\n'; }

    long cycles_of(double seconds) const { return std::lround(seconds * c.fref_hz); }
    double target_hz(int ratio) const { return ratio * c.fref_hz; }
    double window_low() const { return window_margin_v; }
    double window_high() const { return c.vdd_v - window_margin_v; }

private:
    std::ostream& out_;
};

// =============================================================================
// ring as the loop model runs it
// =============================================================================

// Bands that the file leaves out run in the model as stand-ins scaled from
// the nearest characterised band, and the checks judge them the same way.
bool characterised(const Characterisation& c, int band)
{
    auto it = c.ring.find(band);
    return it != c.ring.end() && it->second.size() >= 2;
}

double ring_hz(const Characterisation& c, int band, double vctrl, const Plant& plant)
{
    Oscillator ring(c);
    ring.set_deviation({plant.ring_scale, plant.kvco_scale, plant.ring_stuck, plant.stuck_hz});
    return ring.frequency(band, vctrl);
}

std::string band_name(const Characterisation& c, int band)
{
    return "band " + std::to_string(band) + (characterised(c, band) ? "" : " (stand-in)");
}

// 128-cycle counts of fvco/8 at 0.25 and 0.75 of vdd, before the floor
struct RingCounts {
    double low, high;
};

RingCounts ring_counts(const Characterisation& c, int band, const Plant& plant)
{
    const double count_hz = static_cast<double>(package::TAP_DIVIDE) * c.fref_hz / package::POINT_WINDOW;
    return {ring_hz(c, band, 0.25 * c.vdd_v, plant) / count_hz, ring_hz(c, band, 0.75 * c.vdd_v, plant) / count_hz};
}

double expected_difference(const Characterisation& c, int band, const Plant& plant)
{
    RingCounts counts = ring_counts(c, band, plant);
    return counts.high - counts.low;
}

// A window reads the floor or the ceiling of its count, so the rule's trim
// from the ring is one code, or two at a rounding boundary.
std::vector<int> ring_trims(const RingCounts& counts, int ratio)
{
    std::vector<int> trims;
    for (long low : {static_cast<long>(std::floor(counts.low)), static_cast<long>(std::ceil(counts.low))})
        for (long high : {static_cast<long>(std::floor(counts.high)), static_cast<long>(std::ceil(counts.high))}) {
            int trim = trim_rule(std::max(0L, high - low), ratio);
            if (std::find(trims.begin(), trims.end(), trim) == trims.end())
                trims.push_back(trim);
        }
    std::sort(trims.begin(), trims.end());
    return trims;
}

std::string list(const std::vector<int>& values)
{
    std::string out;
    for (int value : values)
        out += (out.empty() ? "" : " or ") + std::to_string(value);
    return out;
}

bool band_holds(const Bench& b, int band, const Plant& plant, double target, std::string& detail)
{
    double low = ring_hz(b.c, band, b.window_low(), plant);
    double high = ring_hz(b.c, band, b.window_high(), plant);
    detail = band_name(b.c, band) + " spans " + text(low / 1e9) + " to " + text(high / 1e9) + " GHz, target " +
             text(target / 1e9) + " GHz";
    return low <= target && target <= high;
}

// =============================================================================
// running the loop
// =============================================================================

// Runs one cycle at a time until done() holds; returns the cycles taken, or
// -1 when the limit passes first.
long run_until(LoopSim& sim, long limit, const std::function<bool()>& done)
{
    for (long cycle = 1; cycle <= limit; ++cycle) {
        sim.run(1);
        if (done())
            return cycle;
    }
    return -1;
}

// A slip is a phase error beyond half a reference period, where the halved
// feedback clock first misses its falling-edge sample. Lock must be low within
// slip_grace cycles of every slip.
class SlipWatch {
public:
    explicit SlipWatch(double fref_hz) : slip_s_(0.5 / fref_hz) {}

    void step(const LoopSim& sim)
    {
        bool slip = std::fabs(sim.last_phase_error_s()) > slip_s_;
        if (slip)
            ++slips_;
        history_.push_back(slip);
        if (history_.size() > slip_grace) {
            if (history_.front() && sim.lock())
                ++violations_;
            history_.erase(history_.begin());
        }
    }
    long violations() const { return violations_; }
    long slips() const { return slips_; }

private:
    double            slip_s_;
    std::vector<bool> history_;
    long violations_ = 0;
    long slips_ = 0;
};

// Preset and pump outputs of every cycle, as the analog blocks see them
class PresetRecord {
public:
    void step(const LoopSim& sim) { cycles_.push_back({sim.preset_en(), sim.preset_code(), sim.cp_en(), sim.vctrl_v()}); }
    void clear() { cycles_.clear(); }

    // The last preset before the pump turned on: its code, the cycles that it
    // held, the code before it and vctrl in its last cycle. False when the
    // pump never turned on.
    struct Final {
        int    code = -1, cycles = 0, previous = -1;
        bool   opened_at_zero = false;
        double release_v = 0.0;
    };
    bool final_preset(Final& final) const
    {
        long on = -1;
        for (long k = 1; k < static_cast<long>(cycles_.size()) && on < 0; ++k)
            if (cycles_[k].cp_en && !cycles_[k - 1].cp_en)
                on = k;
        if (on < 1 || !cycles_[on - 1].preset_en)
            return false;
        final.code = cycles_[on - 1].code;
        final.opened_at_zero = !cycles_[on].preset_en && cycles_[on].code == 0;
        final.release_v = cycles_[on - 1].vctrl_v;
        long k = on - 1;
        for (; k >= 0 && cycles_[k].preset_en && cycles_[k].code == final.code; --k)
            ++final.cycles;
        final.previous = k >= 0 && cycles_[k].preset_en ? cycles_[k].code : -1;
        return true;
    }

private:
    struct Cycle {
        bool   preset_en;
        int    code;
        bool   cp_en;
        double vctrl_v;
    };
    std::vector<Cycle> cycles_;
};

struct Start {
    bool   locked = false;
    bool   band_moved = false;   // band changed on leaving the 0.75 vdd count
    long   write_to_lock = -1;   // cycles
    double lock_time_s = 0.0;
};

// Reset release, RATIO written at write_cycle, then up to 3 us from release
Start cold_start(Bench& b, LoopSim& sim, int ratio, PresetRecord* record = nullptr)
{
    Start start;
    sim.run(write_cycle);
    sim.write(addr_ratio, ratio);
    long limit = b.cycles_of(lock_limit_s) - write_cycle;
    int band = sim.band();
    bool high_point = false;
    start.write_to_lock = run_until(sim, limit, [&] {
        if (record)
            record->step(sim);
        start.band_moved = start.band_moved || (high_point && sim.band() != band);
        band = sim.band();
        high_point = sim.preset_en() && sim.preset_code() == package::PRESET_HIGH;
        return sim.lock();
    });
    start.locked = start.write_to_lock > 0;
    start.lock_time_s = sim.time_s();
    b.check("lock within 3 us of reset release", start.locked,
            start.locked ? "at " + text(start.lock_time_s * 1e6) + " us" : "no lock by " + text(sim.time_s() * 1e6) + " us");
    return start;
}

bool holds_lock(LoopSim& sim, long cycles)
{
    return run_until(sim, cycles, [&] { return !sim.lock(); }) < 0;
}

// A scale that puts the band's window wholly above (fast) or below the target
double unholdable_scale(const Bench& b, int band, double target, bool fast)
{
    Plant nominal;
    if (fast)
        return 1.05 * target / ring_hz(b.c, band, b.window_low(), nominal);
    return 0.95 * target / ring_hz(b.c, band, b.window_high(), nominal);
}

// Scales the ring so that the band in use cannot hold the target, then waits
// for the loss and the relock.
bool lose_and_relock(const Bench& b, LoopSim& sim, int ratio, bool fast)
{
    Plant plant;
    plant.ring_scale = unholdable_scale(b, sim.band(), b.target_hz(ratio), fast);
    sim.set_plant(plant);
    if (run_until(sim, 1000, [&] { return !sim.lock(); }) < 0)
        return false;
    run_until(sim, b.cycles_of(lock_limit_s) + 200, [&] { return sim.lock() || sim.failed(); });
    return sim.lock();
}

// ---- rules against the logic's own counts ---------------------------------------
long stored_error(const LoopSim& sim, int ratio)
{
    return line_error(ratio, sim.logic_counts().sum);
}

std::string counts_text(const LoopSim& sim, int ratio)
{
    LogicCounts counts = sim.logic_counts();
    return "low + high " + std::to_string(counts.sum) + ", d " + std::to_string(counts.difference) + ", e " +
           std::to_string(line_error(ratio, counts.sum));
}

// The final preset is the rule's code from the counts, after the last count's
// code, for exactly PRESET_CYCLES, and opens to code 0 as the pump turns on.
void check_final_preset(Bench& b, const PresetRecord& record, const LoopSim& sim, int ratio, int previous)
{
    PresetRecord::Final final;
    if (!b.check("pump turned on after a preset", record.final_preset(final)))
        return;
    LogicCounts counts = sim.logic_counts();
    int code = counts.counted ? preset_rule(line_error(ratio, counts.sum), counts.difference) : package::PRESET_MID;
    b.check("preset at the rule's code from the counts", final.code == code,
            "code " + std::to_string(final.code) + ", rule " + std::to_string(code) + " from " + counts_text(sim, ratio));
    b.check("held for exactly " + std::to_string(package::PRESET_CYCLES) + " cycles",
            final.cycles == package::PRESET_CYCLES, std::to_string(final.cycles) + " cycles");
    b.check("after the previous code " + std::to_string(previous), final.previous == previous,
            "code " + std::to_string(final.previous));
    b.check("preset opens at code 0 as the pump turns on", final.opened_at_zero);
    double preset_v = preset_fraction(final.code) * b.c.vdd_v;
    b.check("vctrl at the code as the preset opens", std::fabs(final.release_v - preset_v) < 1e-3,
            text(final.release_v * 1e3, 4) + " mV against " + text(preset_v * 1e3, 4) + " mV");
}

// The trim must be the rule's from the logic's stored difference, and from
// the ring's counts, where ring_counted says that the logic counted this
// plant, unless the counts sit at a rounding boundary.
void check_lock_point(Bench& b, LoopSim& sim, int ratio, const Plant& plant, bool ring_counted = true)
{
    std::string detail;
    b.check("band holds the target", band_holds(b, sim.band(), plant, b.target_hz(ratio), detail), detail);
    double v = sim.vctrl_v();
    b.check("vctrl inside the window", v >= b.window_low() && v <= b.window_high(), text(v, 3) + " V");

    LogicCounts counts = sim.logic_counts();
    int trim = trim_rule(counts.difference, ratio);
    b.check("trim is the rule's from the logic's difference", sim.trim() == trim,
            "trim " + std::to_string(sim.trim()) + ", rule " + std::to_string(trim) + " from d " +
                std::to_string(counts.difference) + " at N " + std::to_string(ratio));
    if (!ring_counted)
        return;
    RingCounts ring = ring_counts(b.c, sim.band(), plant);
    std::vector<int> trims = ring_trims(ring, ratio);
    b.check("trim is the rule's from the ring's counts", std::find(trims.begin(), trims.end(), sim.trim()) != trims.end(),
            "trim " + std::to_string(sim.trim()) + ", rule " + list(trims) + " from counts " + text(ring.low, 5) +
                " and " + text(ring.high, 5));
}

// =============================================================================
// cases
// =============================================================================

// ---- cold start at each ratio --------------------------------------------------
void cold_start_case(Bench& b, int ratio)
{
    b.begin("cold_start_ratio_" + std::to_string(ratio));
    LoopSim sim(b.c);
    PresetRecord record;
    Start start = cold_start(b, sim, ratio, &record);
    check_final_preset(b, record, sim, ratio, package::PRESET_HIGH);
    if (!start.locked)
        return;
    PresetRecord::Final final;
    if (record.final_preset(final) && characterised(b.c, sim.band())) {
        Oscillator ring(b.c);
        double lock_v = ring.vctrl_for(sim.band(), b.target_hz(ratio));
        b.note("preset " + std::to_string(final.code) + " at " + text(preset_fraction(final.code) * b.c.vdd_v, 4) +
               " V, the ring's lock voltage in " + band_name(b.c, sim.band()) + " " + text(lock_v, 4) + " V");
    }
    b.check("ratio as written", sim.ratio() == ratio && (sim.read(addr_ratio) & 31) == ratio,
            "divider " + std::to_string(sim.ratio()) + ", register " + std::to_string(sim.read(addr_ratio) & 31));
    b.check("lock holds for 400 cycles", holds_lock(sim, hold_cycles));
    b.check("calibration failed clear", !sim.failed());
    check_lock_point(b, sim, ratio, Plant{});
}

// ---- loss of lock and relock ----------------------------------------------------
void loss_of_lock_case(Bench& b)
{
    const int ratio = 18;
    b.begin("loss_of_lock");
    LoopSim sim(b.c);
    if (!cold_start(b, sim, ratio).locked)
        return;
    sim.run(hold_cycles);

    Plant plant;
    plant.ring_scale = unholdable_scale(b, sim.band(), b.target_hz(ratio), true);
    b.note("ring scaled by " + text(plant.ring_scale) + " in lock");
    sim.set_plant(plant);
    long dropped = run_until(sim, 1000, [&] { return !sim.lock(); });
    if (!b.check("lock drops", dropped > 0))
        return;
    long restarted = run_until(sim, 10, [&] { return sim.calibrating(); });
    b.check("sequence restarts at step 1", restarted > 0);
    long relocked = run_until(sim, b.cycles_of(lock_limit_s), [&] { return sim.lock(); });
    b.check("relocks within 3 us of the loss", relocked > 0,
            relocked > 0 ? text((dropped + restarted + relocked) / b.c.fref_hz * 1e6) + " us after the change" : "");
    b.check("one restart seen", sim.restarts_seen() == 1, std::to_string(sim.restarts_seen()));
    b.check("calibration failed clear", !sim.failed());
    if (relocked > 0)
        check_lock_point(b, sim, ratio, plant);
}

// ---- target outside every band -------------------------------------------------
void cannot_calibrate_case(Bench& b)
{
    const int ratio = 16;
    b.begin("target_outside_every_band");
    // every band, stand-ins too, below the target even at the supply rail
    double fastest = 0.0;
    for (int band = 0; band <= 15; ++band)
        fastest = std::max(fastest, ring_hz(b.c, band, b.c.vdd_v, Plant{}));
    Plant plant;
    plant.ring_scale = 0.8 * b.target_hz(ratio) / fastest;
    b.note("ring scaled by " + text(plant.ring_scale) + ", band 0 at the rail " + text(fastest * plant.ring_scale / 1e9) + " GHz");

    LoopSim sim(b.c, plant);
    sim.run(write_cycle);
    sim.write(addr_ratio, ratio);
    long failed = run_until(sim, b.cycles_of(lock_limit_s), [&] { return sim.failed() || sim.lock(); });
    b.check("calibration failed set within 3 us", failed > 0 && sim.failed() && !sim.lock());
    long locked = run_until(sim, 2000, [&] { return sim.lock(); });
    b.check("no lock in the next 2000 cycles", locked < 0);
    b.check("sequence stopped", !sim.calibrating() && sim.failed());
    b.check("no restart seen", sim.restarts_seen() == 0, std::to_string(sim.restarts_seen()));
}

// ---- DR3, target just below a band's reach -------------------------------------
void band_boundary_case(Bench& b)
{
    b.begin("band_boundary");
    // The target is put 1 % below the window bottom of band k, and band k + 1
    // must hold it. A pair where k is the nearer at mid is preferred, since the
    // search then keeps k and the two-point line has to move it.
    int ratio = 18, band = -1;
    Plant plant;
    bool nearer_found = false;
    for (int r : {18, 20, 16, 19, 17}) {
        double target = b.target_hz(r);
        for (int k = 0; k < 15; ++k) {
            if (!characterised(b.c, k) || !characterised(b.c, k + 1))
                continue;
            Plant trial;
            trial.ring_scale = 1.01 * target / ring_hz(b.c, k, b.window_low(), Plant{});
            std::string detail;
            double margin_low = ring_hz(b.c, k + 1, b.window_low(), trial) / target;
            double margin_high = ring_hz(b.c, k + 1, b.window_high(), trial) / target;
            if (margin_low > 0.98 || margin_high < 1.02)
                continue;
            double mid_k = std::fabs(std::log(ring_hz(b.c, k, 0.5 * b.c.vdd_v, trial) / target));
            double mid_next = std::fabs(std::log(ring_hz(b.c, k + 1, 0.5 * b.c.vdd_v, trial) / target));
            bool nearer = mid_k < mid_next;
            if (band < 0 || (nearer && !nearer_found)) {
                band = k;
                ratio = r;
                plant = trial;
                nearer_found = nearer;
            }
        }
        if (nearer_found)
            break;
    }
    if (!b.check("a characterised pair of bands around the target", band >= 0))
        return;
    b.note("ratio " + std::to_string(ratio) + ", band " + std::to_string(band) + " bottom 1 % above the target, ring scaled by " +
           text(plant.ring_scale) + (nearer_found ? ", band nearer at mid" : ", band farther at mid"));

    LoopSim sim(b.c, plant);
    Start start = cold_start(b, sim, ratio);
    if (!start.locked)
        return;
    b.check("band is not the one that cannot reach", sim.band() != band, "band " + std::to_string(sim.band()));
    b.check("lock holds for 400 cycles", holds_lock(sim, hold_cycles));
    if (start.band_moved)
        b.note("band moved in step 3, so the difference is the scaled one");
    check_lock_point(b, sim, ratio, plant, !start.band_moved);
}

// ---- DR4, a difference of 5 counts ---------------------------------------------
void small_difference_case(Bench& b)
{
    const int ratio = 16;
    b.begin("difference_of_5_counts");
    int band;
    {
        LoopSim sim(b.c);
        if (!cold_start(b, sim, ratio).locked)
            return;
        band = sim.band();
    }
    Plant plant;
    plant.kvco_scale = 5.0 / expected_difference(b.c, band, Plant{});
    b.note(band_name(b.c, band) + ", slope scaled by " + text(plant.kvco_scale) + " for a difference of " +
           text(expected_difference(b.c, band, plant), 3) + " counts");

    LoopSim sim(b.c, plant);
    sim.run(write_cycle);
    sim.write(addr_ratio, ratio);
    long failed = run_until(sim, b.cycles_of(lock_limit_s), [&] { return sim.failed() || sim.lock(); });
    b.check("calibration failed set within 3 us", failed > 0 && sim.failed() && !sim.lock());
    b.check("no lock in the next 2000 cycles", run_until(sim, 2000, [&] { return sim.lock(); }) < 0);
    b.check("no restart seen", sim.restarts_seen() == 0, std::to_string(sim.restarts_seen()));
}

// ---- DR5, DR17, DR26, RATIO written in lock ---------------------------------------
// The band is kept only when the new target's predicted lock voltage lies in
// the middle half of the window. The cases place it there, between the middle
// half's edge and a count point on either side, and beyond a count point.
enum class Zone { middle, below_middle, above_middle, beyond };

const char* zone_name(Zone zone)
{
    switch (zone) {
    case Zone::middle: return "middle_half";
    case Zone::below_middle: return "below_middle_half";
    case Zone::above_middle: return "above_middle_half";
    default: return "beyond_count_points";
    }
}

// e lies in the zone with margin counts to spare on each side.
bool in_zone(Zone zone, long error, long difference, long margin)
{
    const long size = std::labs(error);
    const auto inside_middle = [&](long e) { return keeps_band(e, difference); };
    switch (zone) {
    case Zone::middle:
        return inside_middle(size + margin);
    case Zone::below_middle:
    case Zone::above_middle:
        return (zone == Zone::below_middle) == (error < 0) && !inside_middle(size - margin) && size + margin < difference;
    default:
        return size - margin > difference;
    }
}

struct WritePlan {
    int   from = 0, to = 0, band = -1;
    Plant plant;
};

// Candidates from the ring's counts, scaled so that the write lands in the
// zone; each is run until the logic's own counts confirm one.
std::unique_ptr<LoopSim> plan_ratio_write(Bench& b, Zone zone, WritePlan& plan)
{
    struct Candidate {
        WritePlan plan;
        double    cost;
    };
    std::vector<Candidate> candidates;
    for (int step = -40; step <= 40; ++step) {
        Plant plant;
        plant.ring_scale = 1.0 + 0.0025 * step;
        for (const auto& entry : b.c.ring) {
            int band = entry.first;
            if (!characterised(b.c, band))
                continue;
            RingCounts ring = ring_counts(b.c, band, plant);
            long low = std::lround(ring.low), high = std::lround(ring.high);
            long difference = high - low;
            for (int from = package::RATIO_MIN; from <= package::RATIO_MAX; ++from)
                for (int to = package::RATIO_MIN; to <= package::RATIO_MAX; ++to) {
                    long first = line_error(from, low + high), second = line_error(to, low + high);
                    if (to == from || std::labs(first) * 4 > difference || !in_zone(zone, second, difference, 3))
                        continue;
                    double cost = std::labs(to - from) + std::labs(first) / static_cast<double>(difference);
                    candidates.push_back({{from, to, band, plant}, cost});
                }
        }
    }
    std::stable_sort(candidates.begin(), candidates.end(),
                     [](const Candidate& x, const Candidate& y) { return x.cost < y.cost; });

    const int tries = 12;
    for (int k = 0; k < static_cast<int>(candidates.size()) && k < tries; ++k) {
        const WritePlan& trial = candidates[k].plan;
        auto sim = std::make_unique<LoopSim>(b.c, trial.plant);
        sim->run(write_cycle);
        sim->write(addr_ratio, trial.from);
        if (run_until(*sim, b.cycles_of(lock_limit_s), [&] { return sim->lock(); }) < 0 || sim->band() != trial.band)
            continue;
        LogicCounts counts = sim->logic_counts();
        if (!in_zone(zone, line_error(trial.to, counts.sum), counts.difference, 0))
            continue;
        plan = trial;
        return sim;
    }
    return nullptr;
}

void ratio_write_case(Bench& b, Zone zone)
{
    const bool kept_expected = zone == Zone::middle;
    b.begin(std::string("ratio_write_in_lock_") + zone_name(zone));
    WritePlan plan;
    std::unique_ptr<LoopSim> sim = plan_ratio_write(b, zone, plan);
    if (!b.check("a locked ratio, ring scale and new ratio for the zone", sim != nullptr))
        return;
    sim->run(hold_cycles);
    const int band = sim->band();
    const long restarts = sim->restarts_seen();
    const LogicCounts counts = sim->logic_counts();
    const long error = line_error(plan.to, counts.sum);
    b.note("ring scaled by " + text(plan.plant.ring_scale) + ", locked at ratio " + std::to_string(plan.from) + " in " +
           band_name(b.c, band) + ", RATIO written " + std::to_string(plan.to) + ": " + counts_text(*sim, plan.to) +
           ", predicted code " + std::to_string(preset_rule(error, counts.difference)));

    sim->write(addr_ratio, plan.to);
    bool band_kept = true, calibrated = false, preset = false;
    auto watch = [&] {
        band_kept = band_kept && sim->band() == band;
        calibrated = calibrated || sim->calibrating();
        preset = preset || sim->preset_en();
    };
    long dropped = run_until(*sim, 10, [&] {
        watch();
        return !sim->lock();
    });
    if (!b.check("lock drops for the new ratio", dropped > 0))
        return;
    long relocked = run_until(*sim, b.cycles_of(lock_limit_s), [&] {
        watch();
        return sim->lock();
    });
    b.check("relocks within 3 us of the write", relocked > 0,
            relocked > 0 ? text((dropped + relocked) / b.c.fref_hz * 1e6) + " us" : "");
    b.check("ratio as written", sim->ratio() == plan.to);
    if (kept_expected) {
        b.check("no restart counted", sim->restarts_seen() == restarts, std::to_string(sim->restarts_seen() - restarts));
        b.check("band kept", band_kept && sim->band() == band, "band " + std::to_string(sim->band()));
        b.check("no recalibration", !calibrated);
        b.check("no preset", !preset);
        int trim = trim_rule(counts.difference, plan.to);
        b.check("trim is the rule's for the new ratio from the stored difference", sim->trim() == trim,
                "trim " + std::to_string(sim->trim()) + ", rule " + std::to_string(trim));
    } else {
        b.check("recalibrated", calibrated);
    }
    if (relocked <= 0)
        return;
    b.check("lock holds for 400 cycles", holds_lock(*sim, hold_cycles));
    check_lock_point(b, *sim, plan.to, plan.plant);
    if (zone != Zone::beyond)
        return;

    // The outputs show the recalibration as a preset after lock, so the
    // model counts it. The logic must not: three losses after it still relock.
    b.check("recalibration seen once on the outputs", sim->restarts_seen() == restarts + 1,
            std::to_string(sim->restarts_seen() - restarts));
    bool relocked_each = true;
    for (int loss = 1; loss <= 3 && relocked_each; ++loss)
        relocked_each = lose_and_relock(b, *sim, plan.to, loss % 2 == 1);
    b.check("three losses after the write all relock", relocked_each, "so the write was not counted as a restart");
}

// ---- DR6, DR10, ring offset in lock ---------------------------------------------
void offset_case(Bench& b, double scale)
{
    const int ratio = 18;
    b.begin(std::string("ring_offset_") + (scale > 1.0 ? "plus" : "minus") + "_1_percent");
    LoopSim sim(b.c);
    if (!cold_start(b, sim, ratio).locked)
        return;
    sim.run(hold_cycles);
    Plant plant;
    plant.ring_scale = scale;
    sim.set_plant(plant);
    SlipWatch watch(b.c.fref_hz);
    run_until(sim, 3000, [&] {
        watch.step(sim);
        return false;
    });
    b.check("lock never held past a slip", watch.violations() == 0,
            std::to_string(watch.slips()) + " slip cycles, " + std::to_string(watch.violations()) + " with lock high after them");
    b.check("in lock at the end", sim.lock(), "restarts " + std::to_string(sim.restarts_seen()));
    b.check("calibration failed clear", !sim.failed());
    if (sim.lock())
        check_lock_point(b, sim, ratio, plant, sim.restarts_seen() > 0);
}

// ---- DR6, DR10, ring stuck 0.5 % fast ------------------------------------------
void stuck_case(Bench& b)
{
    const int ratio = 18;
    b.begin("ring_stuck_half_percent_fast");
    LoopSim sim(b.c);
    if (!cold_start(b, sim, ratio).locked)
        return;
    sim.run(hold_cycles);
    Plant plant;
    plant.ring_stuck = true;
    plant.stuck_hz = 1.005 * b.target_hz(ratio);
    sim.set_plant(plant);

    SlipWatch watch(b.c.fref_hz);
    long failed = run_until(sim, 4 * b.cycles_of(lock_limit_s) + 2000, [&] {
        watch.step(sim);
        return sim.failed();
    });
    b.check("lock never held past a slip", watch.violations() == 0,
            std::to_string(watch.slips()) + " slip cycles, " + std::to_string(watch.violations()) + " with lock high after them");
    b.check("calibration failed set", failed > 0, failed > 0 ? text(failed) + " cycles after the change" : "");
    b.check("at most three restarts", sim.restarts_seen() <= 3, std::to_string(sim.restarts_seen()) + " restarts seen");
    long restarts = sim.restarts_seen();
    bool quiet = run_until(sim, 2000, [&] { return sim.lock() || sim.calibrating(); }) < 0;
    b.check("sequence stays stopped", quiet && sim.restarts_seen() == restarts && sim.failed());
}

// ---- DR10, four losses of lock ---------------------------------------------------
// Each loss scales the ring so that the band in use cannot hold the target,
// alternately too fast and too slow. Close together, the fourth loss must end
// in calibration failed; more than 4096 locked cycles apart, never.
void losses_case(Bench& b, bool far_apart)
{
    const int ratio = 18;
    b.begin(far_apart ? "four_losses_far_apart" : "four_losses_close_together");
    LoopSim sim(b.c);
    if (!cold_start(b, sim, ratio).locked)
        return;
    const long gap = far_apart ? clear_cycles + 300 : 200;
    bool relocked_each = true;
    for (int loss = 1; loss <= 4; ++loss) {
        sim.run(gap);
        Plant plant;
        plant.ring_scale = unholdable_scale(b, sim.band(), b.target_hz(ratio), loss % 2 == 1);
        sim.set_plant(plant);
        long dropped = run_until(sim, 1000, [&] { return !sim.lock(); });
        if (!b.check("loss " + std::to_string(loss) + " drops lock", dropped > 0))
            return;
        if (loss == 4 && !far_apart)
            break;
        long relocked = run_until(sim, b.cycles_of(lock_limit_s) + 200, [&] { return sim.lock() || sim.failed(); });
        relocked_each = relocked_each && relocked > 0 && sim.lock();
        if (!sim.lock()) {
            b.check("relock after loss " + std::to_string(loss), false, sim.failed() ? "calibration failed" : "no lock");
            break;
        }
    }
    if (far_apart) {
        b.check("relocked after every loss", relocked_each);
        b.check("calibration failed clear", !sim.failed());
        b.check("four restarts seen", sim.restarts_seen() == 4, std::to_string(sim.restarts_seen()));
    } else {
        b.check("relocked after the first three", relocked_each);
        long failed = run_until(sim, 200, [&] { return sim.failed(); });
        b.check("calibration failed after the fourth", failed > 0 && !sim.lock());
        b.check("three restarts seen", sim.restarts_seen() == 3, std::to_string(sim.restarts_seen()));
    }
}

// ---- DR11, RATIO written before lock --------------------------------------------
void write_before_lock_case(Bench& b)
{
    const int first = 17, second = 19;
    b.begin("ratio_write_before_lock");
    long reference;
    {
        LoopSim sim(b.c);
        Start start = cold_start(b, sim, second);
        if (!start.locked)
            return;
        reference = start.write_to_lock;
    }
    LoopSim sim(b.c);
    sim.run(write_cycle);
    sim.write(addr_ratio, first);
    // write again once the low point of step 3 is under way
    long low = run_until(sim, 600, [&] { return sim.preset_code() == package::PRESET_LOW; });
    if (!b.check("step 3 reached", low > 0))
        return;
    sim.run(20);
    sim.write(addr_ratio, second);
    long mid = run_until(sim, 4, [&] { return sim.preset_code() == package::PRESET_MID; });
    b.check("preset back at mid at once", mid > 0, mid > 0 ? std::to_string(mid) + " cycles" : "");
    long locked = run_until(sim, b.cycles_of(lock_limit_s), [&] { return sim.lock(); });
    b.check("locks as a fresh start", locked > 0 && std::abs((locked + std::max(mid, 0L)) - reference) <= 10,
            std::to_string(locked + std::max(mid, 0L)) + " cycles from the write, " + std::to_string(reference) + " for a start");
    b.check("not counted as a restart", sim.restarts_seen() == 0, std::to_string(sim.restarts_seen()));
    b.check("ratio as written", sim.ratio() == second);
    b.check("calibration failed clear", !sim.failed());
}

// ---- DR13, DR20, band moved in step 3 --------------------------------------------
void band_moved_case(Bench& b)
{
    const int ratio = 18;
    b.begin("band_moved_in_step_3");
    LoopSim sim(b.c);
    sim.run(write_cycle);
    sim.write(addr_ratio, ratio);
    long low = run_until(sim, 600, [&] { return sim.preset_code() == package::PRESET_LOW; });
    if (!b.check("step 3 reached", low > 0))
        return;
    int band = sim.band();
    double target = b.target_hz(ratio);

    // Band k's window is put 2 % above the target and band k + 1 must hold
    // it, as the ring of a hotter die would.
    Plant plant;
    plant.ring_scale = std::max(1.02 * target / ring_hz(b.c, band, b.window_low(), Plant{}),
                                target / ring_hz(b.c, band + 1, 0.5 * b.c.vdd_v, Plant{}));
    std::string detail;
    if (!b.check("next band holds the target after the change", band_holds(b, band + 1, plant, target, detail), detail))
        return;
    b.note("band " + std::to_string(band) + " searched, ring scaled by " + text(plant.ring_scale) + " as step 3 starts");
    sim.set_plant(plant);

    long moved = run_until(sim, 400, [&] { return sim.band() != band; });
    if (!b.check("band moved", moved > 0))
        return;
    b.check("by one step to the slower band", sim.band() == band + 1, "band " + std::to_string(sim.band()));
    // 8 settling cycles, the 40-cycle count, the scaling and the final preset,
    // with a few cycles of read-back and prediction
    const long least = 8 + 40 + 17 + package::PRESET_CYCLES;
    const long most = least + 20;
    int moved_band = sim.band();
    bool steady = true;
    long off_mid = 0;
    PresetRecord record;
    record.step(sim);
    long pump_on = run_until(sim, 200, [&] {
        record.step(sim);
        steady = steady && sim.band() == moved_band;
        if (sim.preset_en() && sim.preset_code() != package::PRESET_MID)
            ++off_mid;
        return sim.cp_en() || sim.failed();
    });
    if (!b.check("calibration completes in the new band", pump_on > 0 && !sim.failed(),
                 sim.failed() ? "calibration failed after the move" : ""))
        return;
    b.check("one count at mid in the new band", steady && pump_on >= least && pump_on <= most,
            std::to_string(pump_on) + " cycles from the move to pump on, " + std::to_string(least) + " to " +
                std::to_string(most) + " allowed");
    check_final_preset(b, record, sim, ratio, package::PRESET_MID);
    PresetRecord::Final final;
    long expected_off_mid = record.final_preset(final) && final.code != package::PRESET_MID ? package::PRESET_CYCLES : 0;
    b.check("preset at mid until the final preset", off_mid == expected_off_mid,
            std::to_string(off_mid) + " cycles off mid");
    long locked = run_until(sim, 400, [&] { return sim.lock(); });
    if (!b.check("locks in the new band", locked > 0))
        return;
    long total = write_cycle + low + moved + pump_on + locked;
    b.check("lock within 700 cycles of the write", total - write_cycle <= 700, std::to_string(total - write_cycle) + " cycles");
    b.check("lock within 3 us of reset release", total <= b.cycles_of(lock_limit_s), text(sim.time_s() * 1e6) + " us");
    check_lock_point(b, sim, ratio, plant, false);
}

// ---- BAND and TRIM held by bit 7 ------------------------------------------------
void held_codes_case(Bench& b)
{
    const int ratio = 18;
    b.begin("band_and_trim_held");
    int band, trim;
    {
        LoopSim sim(b.c);
        if (!cold_start(b, sim, ratio).locked)
            return;
        band = sim.band();
        trim = sim.trim();
    }
    // the neighbouring trim shows that the written code, not the rule's, is used
    int written_trim = trim < 15 ? trim + 1 : trim - 1;
    // written on the first edges after reset release
    LoopSim sim(b.c);
    sim.write(addr_band, 0x80 | band);
    sim.write(addr_trim, 0x80 | written_trim);
    sim.run(write_cycle);
    sim.write(addr_ratio, ratio);
    bool band_steady = true;
    PresetRecord record;
    long locked = run_until(sim, b.cycles_of(lock_limit_s) - write_cycle, [&] {
        record.step(sim);
        band_steady = band_steady && sim.band() == band;
        return sim.lock();
    });
    b.check("lock within 3 us of reset release", locked > 0, text(sim.time_s() * 1e6) + " us");
    b.check("written band used throughout, no search", band_steady, "band " + std::to_string(sim.band()));
    b.check("written trim used", sim.trim() == written_trim, "trim " + std::to_string(sim.trim()));

    // With no counts the preset stays at mid from the write to the pump's turn-on.
    PresetRecord::Final final;
    const int least = package::PRESET_CYCLES + 16;
    b.check("preset at mid until the pump turns on", record.final_preset(final) && final.code == package::PRESET_MID &&
                final.previous == -1 && final.cycles >= least && final.opened_at_zero,
            "code " + std::to_string(final.code) + " for " + std::to_string(final.cycles) + " cycles");
    b.check("registers read back with bit 7", sim.read(addr_band) == (0x80 | band) && sim.read(addr_trim) == (0x80 | written_trim));
    b.check("lock holds for 400 cycles", holds_lock(sim, hold_cycles));
}

// ---- held band whose line misses the target -------------------------------------
// The band is held where the target lies far beyond the window, so the
// predicted code must stop at the clamp. The loop cannot lock there, and only
// the first preset is judged.
void held_band_clamp_case(Bench& b, bool fast)
{
    const int ratio = fast ? package::RATIO_MIN : package::RATIO_MAX;
    b.begin(std::string("held_band_preset_clamped_") + (fast ? "low" : "high"));
    int band = -1;
    for (const auto& entry : b.c.ring)
        if (characterised(b.c, entry.first) && (band < 0 || (fast ? entry.first < band : entry.first > band)))
            band = entry.first;
    if (!b.check("a characterised band", band >= 0))
        return;
    const double target = b.target_hz(ratio);
    Plant plant;
    plant.ring_scale = fast ? 1.1 * target / ring_hz(b.c, band, b.window_low(), Plant{})
                            : 0.9 * target / ring_hz(b.c, band, b.window_high(), Plant{});
    RingCounts ring = ring_counts(b.c, band, plant);
    double unclamped = package::PRESET_MID + package::PRESET_GAIN * line_error(ratio, std::lround(ring.low + ring.high)) /
                                                 (ring.high - ring.low);
    b.note(band_name(b.c, band) + " held at N " + std::to_string(ratio) + ", ring scaled by " + text(plant.ring_scale) +
           ", unclamped code " + text(unclamped, 3));

    LoopSim sim(b.c, plant);
    sim.run(write_cycle);
    sim.write(addr_band, 0x80 | band);
    sim.write(addr_ratio, ratio);
    PresetRecord record;
    long pump_on = run_until(sim, b.cycles_of(lock_limit_s), [&] {
        record.step(sim);
        return sim.cp_en() || sim.failed();
    });
    if (!b.check("pump turns on in the held band", pump_on > 0 && sim.cp_en() && sim.band() == band))
        return;
    check_final_preset(b, record, sim, ratio, package::PRESET_HIGH);
    const int clamp = fast ? package::PRESET_MIN : package::PRESET_MAX;
    b.check("code at the clamp", sim.logic_counts().counted &&
                preset_rule(stored_error(sim, ratio), sim.logic_counts().difference) == clamp,
            counts_text(sim, ratio));
}

// ---- ratio outside 16 to 20 ---------------------------------------------------
void ratio_refused_case(Bench& b)
{
    const int ratio = 18;
    b.begin("ratio_refused");
    LoopSim sim(b.c);
    if (!cold_start(b, sim, ratio).locked)
        return;
    for (int bad : {21, 15, 0, 0x92}) {
        sim.write(addr_ratio, bad);
        sim.run(3);
        b.check("RATIO " + std::to_string(bad) + " refused", (sim.read(addr_status) & status_refused) != 0 && sim.refused());
        b.check("old ratio kept after " + std::to_string(bad), sim.ratio() == ratio && (sim.read(addr_ratio) & 31) == ratio);
    }
    b.check("lock holds through refused writes", holds_lock(sim, hold_cycles));
    b.check("no restart seen", sim.restarts_seen() == 0);
    sim.write(addr_ratio, 19);
    sim.run(3);
    b.check("refused clears on the next accepted write", !sim.refused() && (sim.read(addr_ratio) & 31) == 19);
}

}  // namespace

// =============================================================================
// bench
// =============================================================================

LogicBenchResult run_logic_bench(const Characterisation& c, std::ostream& out)
{
    Bench b(c, out);
    std::vector<std::function<void()>> cases;
    for (int ratio = 16; ratio <= 20; ++ratio)
        cases.push_back([&b, ratio] { cold_start_case(b, ratio); });
    cases.push_back([&b] { loss_of_lock_case(b); });
    cases.push_back([&b] { cannot_calibrate_case(b); });
    cases.push_back([&b] { band_boundary_case(b); });
    cases.push_back([&b] { small_difference_case(b); });
    cases.push_back([&b] { ratio_write_case(b, Zone::middle); });
    cases.push_back([&b] { ratio_write_case(b, Zone::below_middle); });
    cases.push_back([&b] { ratio_write_case(b, Zone::above_middle); });
    cases.push_back([&b] { ratio_write_case(b, Zone::beyond); });
    cases.push_back([&b] { offset_case(b, 1.01); });
    cases.push_back([&b] { offset_case(b, 0.99); });
    cases.push_back([&b] { stuck_case(b); });
    cases.push_back([&b] { losses_case(b, false); });
    cases.push_back([&b] { losses_case(b, true); });
    cases.push_back([&b] { write_before_lock_case(b); });
    cases.push_back([&b] { band_moved_case(b); });
    cases.push_back([&b] { ratio_refused_case(b); });
    cases.push_back([&b] { held_codes_case(b); });
    cases.push_back([&b] { held_band_clamp_case(b, true); });
    cases.push_back([&b] { held_band_clamp_case(b, false); });

    // A case that throws counts as one failed check and the rest still run.
    for (auto& run : cases) {
        try {
            run();
        } catch (const std::exception& e) {
            b.check("case ran to its end", false, e.what());
        }
    }
    return {b.failures, b.cases};
}

}  // namespace bobriq
