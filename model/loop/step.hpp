// =============================================================================
// step.hpp    Phase and ratio steps of the locked loop
// =============================================================================

#pragma once

#include "characterisation.hpp"

#include <string>
#include <vector>

namespace bobriq {

enum class StepKind { none, phase, ratio, both };

struct StepSetup {
    StepKind kind         = StepKind::phase;
    int      band         = 8;
    int      ratio        = 18;
    double   shift_s      = 20e-12;    // phase step, later REF edges
    int      ratio_after  = 19;        // ratio step, RATIO written while locked
    int      lock_cycles  = 10;        // recorded before the step
    int      step_cycles  = 120;       // recorded from the step on
    int      phase_cycles = 40;        // both, phase step to RATIO write
    long     settle_cycles = 1500;     // after lock, before the record

    // ---- start state -----------------------------------------------------------
    // After the settling cycles every filter node is set to start_vctrl_v, and
    // the reference is moved so that the first recorded error is start_error_s.
    bool     set_vctrl   = false;
    double   start_vctrl_v = 0.0;
    bool     set_error   = false;
    double   start_error_s = 0.0;
};

struct StepCycle {
    int    cycle;      // reference edge, 1 at the first recorded edge
    double error_s;    // DIV - REF at the PFD
    double vctrl_v;
    int    trim;
    int    ratio;
    bool   lock;
};

struct StepRun {
    bool   locked = false;
    int    band = 0;
    int    trim_before = 0;
    double vctrl_before_v = 0.0;   // settled, before any start state is set
    double error_before_s = 0.0;   // the same
    int    step_cycle = 0;         // first recorded edge that the step reaches
    int    ratio_step_cycle = 0;   // both, the edge that takes the RATIO write
    std::vector<StepCycle> cycles;
};

// The loop locks with its band held, settles, and is stepped from there. The
// both kind takes the phase step, then the RATIO write phase_cycles later, and
// the none kind records the same cycles without a step.
StepRun run_step(const Characterisation& c, const StepSetup& setup);

}  // namespace bobriq
