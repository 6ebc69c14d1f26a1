// =============================================================================
// loop_sim.cpp    Event-driven loop around the Verilated logic
// =============================================================================

#include "loop_sim.hpp"

#include "calibration.hpp"
#include "divider.hpp"
#include "filter.hpp"
#include "matrix.hpp"
#include "oscillator.hpp"
#include "pfd_pump.hpp"

#include "Vbobriq_ctrl.h"
#include "Vbobriq_ctrl___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <ostream>
#include <queue>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace bobriq {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

struct Edge {
    double        time;
    DividerOutput output;
    bool          level;
    bool operator>(const Edge& other) const { return time > other.time; }
};

struct Write {
    int addr;
    int data;
};

RingDeviation deviation_of(const Plant& p)
{
    return {p.ring_scale, p.kvco_scale, p.ring_stuck, p.stuck_hz};
}

}  // namespace

// =============================================================================
// state
// =============================================================================

struct LoopSim::Impl {
    Characterisation c;
    FilterValues     values;
    Oscillator       ring;
    Pump             pump;
    PfdTransfer      transfer;
    Pfd              pfd;
    Divider          divider;
    double           period_s;

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbobriq_ctrl>     logic;

    // ---- analog and clock state ------------------------------------------------
    double      t = 0.0;
    long        half_edges = 1;       // next clk_ref edge at half_edges * period / 2
    double      ref_offset_s = 0.0;
    long        cycles = 0;
    FilterState v{};
    double      phase = 0.0;          // ring cycles
    std::priority_queue<Edge, std::vector<Edge>, std::greater<Edge>> edges;

    // ---- logic outputs ---------------------------------------------------------
    int  band = 0, trim = 0, ratio = 16, preset_code = 0;
    bool preset_en = false, cp_en = false, lock = false;

    // ---- bus and monitors ------------------------------------------------------
    std::deque<Write> writes;
    bool          write_active = false;
    bool          lock_lost = false;
    long          restarts = 0;
    std::ostream* trace_out = nullptr;
    double        trace_origin_s = 0.0;

    Impl(const Characterisation& characterisation, const Plant& plant);

    void   eval();
    void   take_outputs();
    void   start_write();
    int    bus_read(int addr);
    void   advance(double t_end);
    void   ref_edge(bool rising);
    void   divider_edge(const Edge& edge);
    void   pfd_reset();
    double next_ref_time() const { return half_edges * 0.5 * period_s + ref_offset_s; }
    double preset_v() const;
};

LoopSim::Impl::Impl(const Characterisation& characterisation, const Plant& plant)
    : c(characterisation), values(filter_values(characterisation)), ring(characterisation), pump(characterisation),
      transfer(c, pump), pfd(characterisation.pfd_reset_s), period_s(1.0 / characterisation.fref_hz)
{
    ring.set_deviation(deviation_of(plant));

    double vmid = 0.5 * c.vdd_v;
    v = {vmid, vmid, vmid};

    context = std::make_unique<VerilatedContext>();
    logic = std::make_unique<Vbobriq_ctrl>(context.get());
    logic->clk_ref = 0;
    logic->clk_div = 0;
    logic->clk_tap = 0;
    logic->bus_we = 0;
    logic->bus_addr = 0;
    logic->bus_wdata = 0;
    logic->rst_n = 0;
    eval();
    logic->rst_n = 1;
    eval();

    divider.start(0.25, ratio);
}

void LoopSim::Impl::eval()
{
    context->time(static_cast<uint64_t>(std::llround(t * 1e15)));
    logic->eval();
    take_outputs();
}

void LoopSim::Impl::take_outputs()
{
    bool was_locked = lock, was_preset = preset_en;
    band = logic->band;
    trim = logic->trim;
    ratio = 16 + logic->ratio_p;
    preset_en = logic->preset_en;
    preset_code = logic->preset_code;
    cp_en = logic->cp_en;
    lock = logic->lock;

    // restart as seen on the outputs: lock drops, then a preset begins
    if (was_locked && !lock)
        lock_lost = true;
    if (lock_lost && preset_en && !was_preset) {
        ++restarts;
        lock_lost = false;
    }
}

double LoopSim::Impl::preset_v() const { return preset_fraction(preset_code) * c.vdd_v; }

// =============================================================================
// bus
// =============================================================================

void LoopSim::Impl::start_write()
{
    if (write_active || writes.empty())
        return;
    logic->bus_we = 1;
    logic->bus_addr = writes.front().addr & 3;
    logic->bus_wdata = writes.front().data & 0xff;
    writes.pop_front();
    write_active = true;
    eval();
}

int LoopSim::Impl::bus_read(int addr)
{
    int held = logic->bus_addr;
    logic->bus_addr = addr & 3;
    eval();
    int value = logic->bus_rdata;
    logic->bus_addr = held;
    eval();
    return value;
}

// =============================================================================
// events
// =============================================================================

void LoopSim::Impl::ref_edge(bool rising)
{
    logic->clk_ref = rising;
    eval();
    if (!rising)
        return;

    pfd.ref_edge(t);
    ++cycles;
    if (write_active) {
        logic->bus_we = 0;
        write_active = false;
        eval();
        start_write();
    }
    if (trace_out)
        *trace_out << t - trace_origin_s << ' ' << band << ' ' << trim << ' ' << v[2] << ' ' << (lock ? 1 : 0) << '\n';
}

void LoopSim::Impl::divider_edge(const Edge& edge)
{
    if (edge.output == DividerOutput::div) {
        logic->clk_div = edge.level;
        if (edge.level)
            pfd.div_edge(t);
    } else {
        logic->clk_tap = edge.level;
    }
    eval();
}

void LoopSim::Impl::pfd_reset()
{
    // The pair's charge so far is the pump's currents over its edges. At the
    // reset it is made up to the measured line, offset plus gain times phase,
    // at the trim and pump node voltage in use.
    if (cp_en)
        v[0] += transfer.correction(trim, v[0], pfd.last_error_s(), c.pfd_reset_s) / values.c1_f;
    pfd.clear();
}

// =============================================================================
// integration between events
// =============================================================================

void LoopSim::Impl::advance(double t_end)
{
    for (int guard = 0;; ++guard) {
        if (guard > 100000000)
            throw std::runtime_error("loop model: event limit reached");

        double t_fixed = next_ref_time();
        if (!edges.empty())
            t_fixed = std::min(t_fixed, edges.top().time);
        t_fixed = std::min(t_fixed, pfd.reset_time());
        double t_stop = std::min(t_fixed, t_end);
        double span = t_stop - t;

        // ---- interval system, ring linearised at its start --------------------
        // A band without ring points has no stand-in.
        if (!ring.characterised(band)) {
            std::ostringstream message;
            message << "loop model: the ring runs in band " << band << " at " << t * 1e6
                    << " us, and the characterisation leaves that band out";
            throw std::runtime_error(message.str());
        }
        double v_start = v[2];
        double f0 = ring.frequency(band, v_start);
        double k0 = ring.slope(band, v_start);
        FilterDrive drive;
        if (cp_en)
            drive.current_a = (pfd.up() ? pump.up(trim, v[0]) : 0.0) - (pfd.down() ? pump.down(trim, v[0]) : 0.0);
        drive.varactor_f = ring.load(band, v_start);
        drive.preset = preset_en;
        drive.preset_v = preset_v();
        drive.preset_tau_s = c.preset_tau_s;

        Matrix<3> a;
        Vector<3> b;
        filter_system(values, drive, a, b);
        Matrix<5> m{};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                m[i][j] = a[i][j];
            m[i][4] = b[i];
        }
        m[3][2] = k0;
        m[3][4] = f0 - k0 * v_start;
        const Vector<5> z0 = {v[0], v[1], v[2], 0.0, 1.0};

        auto state_after = [&](double dt) {
            Matrix<5> scaled = m;
            for (auto& row : scaled)
                for (auto& x : row)
                    x *= dt;
            return exponential<5>(scaled) * z0;
        };

        Vector<5> z = span > 0.0 ? state_after(span) : z0;
        const double need = divider.next().phase - phase;

        // ---- ring crossing first -----------------------------------------------
        if (span > 0.0 && z[3] >= need) {
            double low = 0.0, high = span;
            double tau = std::clamp(need / std::max(f0, 1.0), 0.0, span);
            for (int step = 0; step < 80; ++step) {
                Vector<5> trial = state_after(tau);
                double error = trial[3] - need;
                (error < 0.0 ? low : high) = tau;
                double rate = f0 + k0 * (trial[2] - v_start);
                double next = rate > 0.0 ? tau - error / rate : 0.5 * (low + high);
                if (!(next > low && next < high))
                    next = 0.5 * (low + high);
                if (std::fabs(next - tau) < 1e-17 || high - low < 1e-17) {
                    tau = next;
                    break;
                }
                tau = next;
            }
            z = state_after(tau);
            t += tau;
            v = {z[0], z[1], z[2]};
            phase += need;

            const DividerMark mark = divider.next();
            double delay = mark.output == DividerOutput::div ? c.div_delay_s : c.tap_delay_s;
            edges.push({t + delay, mark.output, mark.level});
            divider.pass(ratio);
            continue;
        }

        t = t_stop;
        v = {z[0], z[1], z[2]};
        phase += z[3];
        if (t_fixed > t_end)
            return;

        // ---- fixed events at this instant ---------------------------------------
        if (pfd.reset_time() <= t)
            pfd_reset();
        while (!edges.empty() && edges.top().time <= t) {
            Edge edge = edges.top();
            edges.pop();
            divider_edge(edge);
        }
        if (next_ref_time() <= t) {
            bool rising = half_edges % 2 == 1;
            ++half_edges;
            ref_edge(rising);
        }
    }
}

// =============================================================================
// public face
// =============================================================================

LoopSim::LoopSim(const Characterisation& c, const Plant& p) : impl_(std::make_unique<Impl>(c, p)) {}

LoopSim::~LoopSim()
{
    if (impl_ && impl_->logic)
        impl_->logic->final();
}

void LoopSim::set_plant(const Plant& p) { impl_->ring.set_deviation(deviation_of(p)); }

void LoopSim::hold_reset(int ref_cycles)
{
    impl_->logic->rst_n = 0;
    impl_->eval();
    run(ref_cycles);
    impl_->logic->rst_n = 1;
    impl_->eval();
}

void LoopSim::write(int addr, int data)
{
    impl_->writes.push_back({addr, data});
    impl_->start_write();
}

int LoopSim::read(int addr) { return impl_->bus_read(addr); }

void LoopSim::run(long ref_cycles)
{
    if (ref_cycles <= 0)
        return;
    // run() ends on a falling clk_ref edge, an even half-edge count
    long end_half = impl_->half_edges + 2 * ref_cycles - 1;
    end_half -= end_half % 2;
    impl_->advance(end_half * 0.5 * impl_->period_s + impl_->ref_offset_s);
}

void LoopSim::shift_reference(double seconds)
{
    if (!(std::fabs(seconds) < 0.25 * impl_->period_s))
        throw std::invalid_argument("reference shift must be under a quarter period");
    impl_->ref_offset_s += seconds;
}

void LoopSim::set_vctrl(double volts) { impl_->v = {volts, volts, volts}; }

double LoopSim::time_s() const { return impl_->t; }
double LoopSim::vctrl_v() const { return impl_->v[2]; }
double LoopSim::pump_node_v() const { return impl_->v[0]; }
double LoopSim::last_phase_error_s() const { return impl_->pfd.last_error_s(); }
int    LoopSim::band() const { return impl_->band; }
int    LoopSim::trim() const { return impl_->trim; }
int    LoopSim::ratio() const { return impl_->ratio; }
bool   LoopSim::lock() const { return impl_->lock; }
bool   LoopSim::calibrating() const { return impl_->bus_read(reg_status) & 2; }
bool   LoopSim::failed() const { return impl_->bus_read(reg_status) & 4; }
bool   LoopSim::refused() const { return impl_->bus_read(reg_status) & 8; }
long   LoopSim::restarts_seen() const { return impl_->restarts; }
void   LoopSim::trace(std::ostream* out, double origin_s) { impl_->trace_out = out; impl_->trace_origin_s = origin_s; }
bool   LoopSim::preset_en() const { return impl_->preset_en; }
int    LoopSim::preset_code() const { return impl_->preset_code; }
bool   LoopSim::cp_en() const { return impl_->cp_en; }
long   LoopSim::ref_cycles() const { return impl_->cycles; }

LogicCounts LoopSim::logic_counts() const
{
    const auto* root = impl_->logic->rootp;
    return {root->bobriq_ctrl__DOT__sequencer__DOT__count_low, root->bobriq_ctrl__DOT__sequencer__DOT__count_sum,
            root->bobriq_ctrl__DOT__sequencer__DOT__difference, root->bobriq_ctrl__DOT__sequencer__DOT__counted != 0};
}

}  // namespace bobriq
