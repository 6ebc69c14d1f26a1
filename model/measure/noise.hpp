// =============================================================================
// noise.hpp    Ring phase noise and its jitter through the loop
// =============================================================================

#pragma once

#include "measure.hpp"

#include <complex>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace bobriq {

// ---- device noise ------------------------------------------------------------
// Densities are single-sided, in A^2/Hz, of the noise current that one device
// drives into one held ring node.

struct DeviceDensity {
    double thermal = 0.0;
    double flicker_low = 0.0;     // flicker at the lower .noise frequency
    double flicker_high = 0.0;    // flicker at the upper .noise frequency
};

using NodeDensities = std::map<std::string, DeviceDensity>;

struct NoiseFile {
    double f_low = 0.0;
    double f_high = 0.0;
    NodeDensities devices;
};

// Errors name the file, since several are read for one figure.
NoiseFile read_noise_file(const std::string& path);

// One sampled state of the cycle: each node's charge sensitivity (rad/C) and
// the devices' noise into that node.
struct NoiseState {
    Samples sensitivity;
    std::vector<NodeDensities> nodes;
};

// ---- phase noise -------------------------------------------------------------
// S_phi(f) = thermal / f^2 + flicker * (f_ref / f)^slope / f^2, single-sided.

struct PhaseNoise {
    double thermal = 0.0;
    double flicker = 0.0;
    double slope = 1.0;
    double f_ref = 1.0;

    double ssb_thermal(double f) const;
    double ssb_flicker(double f) const;
    double ssb(double f) const;                // L(f), linear
};

// Each device's part of the sums behind S_phi, before the 1/(2 pi)^2: the
// thermal term, and the flicker term at the lower and upper .noise frequency.
struct DevicePart {
    double thermal = 0.0;
    double flicker_low = 0.0;
    double flicker_high = 0.0;
};

using DeviceParts = std::map<std::string, DevicePart>;

DeviceParts device_parts(const std::vector<NoiseState>& states);

PhaseNoise phase_noise(const DeviceParts& parts, double f_low, double f_high);

PhaseNoise phase_noise(const std::vector<NoiseState>& states, double f_low, double f_high);

// ---- waveform against kicks --------------------------------------------------
// The two ISF estimates are compared device by device. A device's thermal or
// flicker part is taken from the kicks when it exceeds the waveform's by more
// than the tolerance, and from the waveform otherwise. Flicker is compared at
// the lower .noise frequency, and the part taken brings its own slope. A term
// whose kicks' total exceeds the waveform's by more than the tolerance is
// never left below the kicks' total.

struct TermChoice {
    double waveform = 0.0;          // totals of the term
    double kicks = 0.0;
    double taken = 0.0;
    double taken_high = 0.0;        // flicker at the upper frequency
    double kicks_share = 0.0;       // part of taken that comes from the kicks

    double ratio() const;           // kicks over waveform
};

// Parts of one term, device by device, at the lower and upper frequency.
using TermParts = std::vector<std::pair<double, double>>;

TermChoice choose_term(const TermParts& waveform, const TermParts& kicks, double tolerance);

struct NoiseChoice {
    PhaseNoise noise;
    TermChoice thermal;
    TermChoice flicker;
};

NoiseChoice larger_estimate(const DeviceParts& waveform, const DeviceParts& kicks, double f_low, double f_high,
                            double tolerance);

double figure_of_merit(double ssb_dbc, double offset, double f0, double power);

// ---- loop --------------------------------------------------------------------
// Third-order pump filter: C1 at the pump, R2 in series with C2, then R3 into
// C3 at vctrl. gain is Icp * Kvco / N in A * Hz / V.

struct Loop {
    double gain = 0.0;
    double c1 = 0.0;
    double r2 = 0.0;
    double c2 = 0.0;
    double r3 = 0.0;
    double c3 = 0.0;
    double delay = 0.0;

    std::complex<double> open_loop(double f) const;
    double highpass(double f) const;           // |1 - H|^2 = 1 / |1 + G|^2
    double crossover() const;
};

Loop plan_loop(double rscale, double cscale);

double integrated_jitter(const std::function<double(double)>& ssb, const std::function<double(double)>& highpass,
                         double f0, double f_start, double f_stop);

}  // namespace bobriq
