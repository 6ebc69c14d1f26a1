// =============================================================================
// logic_bench.cpp    Self-checking cases of the logic around the loop
// =============================================================================

#include "logic_bench.hpp"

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

// 128-cycle counts of fvco/8, at 0.75 less at 0.25 of vdd
double expected_difference(const Characterisation& c, int band, const Plant& plant)
{
    double df = ring_hz(c, band, 0.75 * c.vdd_v, plant) - ring_hz(c, band, 0.25 * c.vdd_v, plant);
    return 16.0 * df / c.fref_hz;
}

int expected_trim(double difference, int ratio)
{
    if (difference <= 0.0)
        return 15;
    long code = std::lround(0.95 * 18.33 * ratio / difference) - 4;
    return static_cast<int>(std::clamp(code, 0L, 15L));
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

struct Start {
    bool   locked = false;
    long   write_to_lock = -1;   // cycles
    double lock_time_s = 0.0;
};

// Reset release, RATIO written at write_cycle, then up to 3 us from release
Start cold_start(Bench& b, LoopSim& sim, int ratio)
{
    Start start;
    sim.run(write_cycle);
    sim.write(addr_ratio, ratio);
    long limit = b.cycles_of(lock_limit_s) - write_cycle;
    start.write_to_lock = run_until(sim, limit, [&] { return sim.lock(); });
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

void check_lock_point(Bench& b, LoopSim& sim, int ratio, const Plant& plant)
{
    std::string detail;
    b.check("band holds the target", band_holds(b, sim.band(), plant, b.target_hz(ratio), detail), detail);
    double v = sim.vctrl_v();
    b.check("vctrl inside the window", v >= b.window_low() && v <= b.window_high(), text(v, 3) + " V");
    double d = expected_difference(b.c, sim.band(), plant);
    int trim = expected_trim(d, ratio);
    b.check("trim within one code of the two-point rule", std::abs(sim.trim() - trim) <= 1,
            "trim " + std::to_string(sim.trim()) + ", " + std::to_string(trim) + " from a difference of " + text(d, 3));
}

// =============================================================================
// cases
// =============================================================================

// ---- cold start at each ratio --------------------------------------------------
void cold_start_case(Bench& b, int ratio)
{
    b.begin("cold_start_ratio_" + std::to_string(ratio));
    LoopSim sim(b.c);
    Start start = cold_start(b, sim, ratio);
    if (!start.locked)
        return;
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
    if (!cold_start(b, sim, ratio).locked)
        return;
    b.check("band is not the one that cannot reach", sim.band() != band, "band " + std::to_string(sim.band()));
    b.check("lock holds for 400 cycles", holds_lock(sim, hold_cycles));
    check_lock_point(b, sim, ratio, plant);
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

// ---- DR5, DR12, DR17, RATIO written in lock ------------------------------------
// The band is kept when the new target lies between the band's frequencies at
// 0.25 and 0.75 of vdd. A 3 % margin keeps the choice clear of count error.
int ratio_for_span(const Bench& b, int band, int ratio, bool inside)
{
    Plant nominal;
    double low = ring_hz(b.c, band, 0.25 * b.c.vdd_v, nominal);
    double high = ring_hz(b.c, band, 0.75 * b.c.vdd_v, nominal);
    double margin = 0.03 * (high - low);
    for (int r : {ratio + 1, ratio - 1, ratio + 2, ratio - 2}) {
        if (r < 16 || r > 20)
            continue;
        double target = b.target_hz(r);
        bool in = target >= low + margin && target <= high - margin;
        bool out = target < low - margin || target > high + margin;
        if (inside ? in : out)
            return r;
    }
    return -1;
}

void ratio_write_case(Bench& b, bool inside)
{
    b.begin(inside ? "ratio_write_in_lock_inside_span" : "ratio_write_in_lock_outside_span");
    std::unique_ptr<LoopSim> sim;
    int from = -1, to = -1;
    for (int r : {18, 17, 19, 16, 20}) {
        auto trial = std::make_unique<LoopSim>(b.c);
        if (!cold_start(b, *trial, r).locked)
            return;
        int next = ratio_for_span(b, trial->band(), r, inside);
        if (next > 0) {
            from = r;
            to = next;
            sim = std::move(trial);
            break;
        }
    }
    if (!b.check("a ratio pair for the band's span", from > 0))
        return;
    sim->run(hold_cycles);
    int band = sim->band();
    long restarts = sim->restarts_seen();
    b.note("locked at ratio " + std::to_string(from) + " in band " + std::to_string(band) + ", RATIO written " + std::to_string(to));

    sim->write(addr_ratio, to);
    bool band_kept = true, calibrated = false;
    auto watch = [&] {
        band_kept = band_kept && sim->band() == band;
        calibrated = calibrated || sim->calibrating();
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
    b.check("ratio as written", sim->ratio() == to);
    if (inside) {
        b.check("no restart counted", sim->restarts_seen() == restarts, std::to_string(sim->restarts_seen() - restarts));
        b.check("band kept", band_kept && sim->band() == band, "band " + std::to_string(sim->band()));
        b.check("no recalibration", !calibrated);
        double d = expected_difference(b.c, band, Plant{});
        int trim = expected_trim(d, to);
        b.check("trim recomputed for the new ratio", std::abs(sim->trim() - trim) <= 1,
                "trim " + std::to_string(sim->trim()) + ", " + std::to_string(trim) + " from a difference of " + text(d, 3));
    } else {
        b.check("recalibrated", calibrated);
    }
    if (relocked <= 0)
        return;
    b.check("lock holds for 400 cycles", holds_lock(*sim, hold_cycles));
    check_lock_point(b, *sim, to, Plant{});
    if (inside)
        return;

    // The outputs show the recalibration as a preset after lock, so the
    // model counts it. The logic must not: three losses after it still relock.
    b.check("recalibration seen once on the outputs", sim->restarts_seen() == restarts + 1,
            std::to_string(sim->restarts_seen() - restarts));
    bool relocked_each = true;
    for (int loss = 1; loss <= 3 && relocked_each; ++loss)
        relocked_each = lose_and_relock(b, *sim, to, loss % 2 == 1);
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
        check_lock_point(b, sim, ratio, plant);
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
    long low = run_until(sim, 600, [&] { return sim.preset_sel() == 1; });
    if (!b.check("step 3 reached", low > 0))
        return;
    sim.run(20);
    sim.write(addr_ratio, second);
    long mid = run_until(sim, 4, [&] { return sim.preset_sel() == 2; });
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
    long low = run_until(sim, 600, [&] { return sim.preset_sel() == 1; });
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
    int moved_band = sim.band();
    bool steady = true;
    long pump_on = run_until(sim, 200, [&] {
        steady = steady && sim.band() == moved_band && sim.preset_sel() == 2;
        return sim.cp_en() || sim.failed();
    });
    if (!b.check("calibration completes in the new band", pump_on > 0 && !sim.failed(),
                 sim.failed() ? "calibration failed after the move" : ""))
        return;
    b.check("one count at mid in the new band", steady && pump_on >= 48 && pump_on <= 80,
            std::to_string(pump_on) + " cycles from the move to pump on");
    long locked = run_until(sim, 400, [&] { return sim.lock(); });
    if (!b.check("locks in the new band", locked > 0))
        return;
    long total = write_cycle + low + moved + pump_on + locked;
    b.check("lock within 700 cycles of the write", total - write_cycle <= 700, std::to_string(total - write_cycle) + " cycles");
    b.check("lock within 3 us of reset release", total <= b.cycles_of(lock_limit_s), text(sim.time_s() * 1e6) + " us");
    check_lock_point(b, sim, ratio, plant);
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
    long locked = run_until(sim, b.cycles_of(lock_limit_s) - write_cycle, [&] {
        band_steady = band_steady && sim.band() == band;
        return sim.lock();
    });
    b.check("lock within 3 us of reset release", locked > 0, text(sim.time_s() * 1e6) + " us");
    b.check("written band used throughout, no search", band_steady, "band " + std::to_string(sim.band()));
    b.check("written trim used", sim.trim() == written_trim, "trim " + std::to_string(sim.trim()));
    b.check("registers read back with bit 7", sim.read(addr_band) == (0x80 | band) && sim.read(addr_trim) == (0x80 | written_trim));
    b.check("lock holds for 400 cycles", holds_lock(sim, hold_cycles));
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
    cases.push_back([&b] { ratio_write_case(b, true); });
    cases.push_back([&b] { ratio_write_case(b, false); });
    cases.push_back([&b] { offset_case(b, 1.01); });
    cases.push_back([&b] { offset_case(b, 0.99); });
    cases.push_back([&b] { stuck_case(b); });
    cases.push_back([&b] { losses_case(b, false); });
    cases.push_back([&b] { losses_case(b, true); });
    cases.push_back([&b] { write_before_lock_case(b); });
    cases.push_back([&b] { band_moved_case(b); });
    cases.push_back([&b] { ratio_refused_case(b); });
    cases.push_back([&b] { held_codes_case(b); });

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
