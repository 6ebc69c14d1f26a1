// =============================================================================
// step.cpp    Phase and ratio steps of the locked loop
// =============================================================================

#include "step.hpp"

#include "loop_sim.hpp"
#include "oscillator.hpp"

namespace bobriq {

namespace {

constexpr int  reset_cycles      = 4;
constexpr int  release_cycles    = 4;
constexpr long lock_limit_cycles = 6000;

StepCycle sample(const LoopSim& sim, int cycle)
{
    return {cycle, sim.last_phase_error_s(), sim.vctrl_v(), sim.trim(), sim.ratio(), sim.lock()};
}

}  // namespace

StepRun run_step(const Characterisation& c, const StepSetup& setup)
{
    LoopSim sim(c);
    sim.hold_reset(reset_cycles);
    sim.run(release_cycles);
    sim.write(reg_band, 0x80 | setup.band);
    sim.write(reg_ratio, setup.ratio);

    StepRun run;
    for (long cycle = 0; cycle < lock_limit_cycles && !run.locked; ++cycle) {
        sim.run(1);
        run.locked = sim.lock();
    }
    if (!run.locked)
        return run;
    sim.run(setup.settle_cycles);

    run.band = sim.band();
    run.trim_before = sim.trim();
    run.vctrl_before_v = sim.vctrl_v();
    run.error_before_s = sim.last_phase_error_s();

    // ---- start state
    // run() stops half a period before a REF edge, so a shift now moves that
    // edge. The settled error of the last edge stands for the next one's, less
    // the lead that the new vctrl gives the ring until the next DIV edge.
    if (setup.set_vctrl || setup.set_error) {
        double lead = 0.0;
        if (setup.set_vctrl) {
            const Oscillator ring(c);
            const double before = ring.frequency(run.band, run.vctrl_before_v);
            const double after = ring.frequency(run.band, setup.start_vctrl_v);
            const double span = 0.5 / c.fref_hz + run.error_before_s - c.div_delay_s;
            lead = span * (1.0 - before / after);
            sim.set_vctrl(setup.start_vctrl_v);
        }
        const double target = setup.set_error ? setup.start_error_s : run.error_before_s;
        sim.shift_reference(run.error_before_s - lead - target);
    }

    // ---- cycles in lock
    int cycle = 0;
    for (int k = 0; k < setup.lock_cycles; ++k) {
        sim.run(1);
        run.cycles.push_back(sample(sim, ++cycle));
    }

    // ---- step
    // run() stops half a period before a rising REF edge, so the shift moves
    // that edge and all later ones. A RATIO write is taken at that edge.
    if (setup.kind == StepKind::ratio)
        sim.write(reg_ratio, setup.ratio_after);
    else if (setup.kind != StepKind::none)
        sim.shift_reference(setup.shift_s);
    run.step_cycle = cycle + 1;

    // ---- ratio step after the phase step
    if (setup.kind == StepKind::both) {
        for (int k = 0; k < setup.phase_cycles; ++k) {
            sim.run(1);
            run.cycles.push_back(sample(sim, ++cycle));
        }
        sim.write(reg_ratio, setup.ratio_after);
        run.ratio_step_cycle = cycle + 1;
    }

    for (int k = 0; k < setup.step_cycles; ++k) {
        sim.run(1);
        run.cycles.push_back(sample(sim, ++cycle));
    }
    return run;
}

}  // namespace bobriq
