// =============================================================================
// isf.hpp    Impulse sensitivity of a ring node
// =============================================================================

#pragma once

#include "measure.hpp"

namespace bobriq {

// ---- waveform ISF ------------------------------------------------------------
// Phase runs from 0 to 2 pi and starts at a rising crossing of the level. The
// waveform is normalised to a unit half swing about its mid level, so a sine
// of any amplitude gives an rms of 1/sqrt(2).

struct Cycle {
    Samples value;            // one period on a uniform phase grid
    double period = 0.0;
    double low = 0.0;
    double high = 0.0;
    int cycles = 0;
};

struct Isf {
    Samples gamma;            // uniform phase grid, same length as the cycle
    double rms = 0.0;
    double dc = 0.0;
};

Cycle average_cycle(const Samples& time, const Samples& value, double level, double start, int points);

Isf waveform_isf(const Samples& cycle, int harmonics, double floor);

double periodic_interpolate(const Samples& grid, double phase);

double phase_at(const Samples& rising, double at);

// ---- charge kicks ------------------------------------------------------------
// Each kick's phase shift is read from the last rising edge before the next
// kick, against the same edge of a run without kicks, less the shift that the
// earlier kicks left. A positive shift is a phase advance.

struct Kicks {
    Samples phase;            // kick phase against the reference run
    Samples shift;            // phase shift, rad
};

Kicks kick_shifts(const Samples& reference_edges, const Samples& kicked_edges, const Samples& kick_times,
                  double settle);

double mean_square(const Samples& values);

}  // namespace bobriq
