// =============================================================================
// phase_noise.hpp    Phase noise by source through the linear loop
// =============================================================================

#pragma once

#include "linear_loop.hpp"

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace bobriq {

struct NoiseFileError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ---- spectra -----------------------------------------------------------------
// Single-sided densities, interpolated in log-log between the points and held
// at the end values beyond them.

struct Spectrum {
    std::vector<double> f_hz;
    std::vector<double> density;

    double at(double f) const;
    double integral(double f_start, double f_stop) const;   // trapezoids in log f
};

// ---- noise file --------------------------------------------------------------
// Lines "value NAME X", "density NAME F S" and "spectrum NAME FILE", written by
// the model bench. FILE is wrdata of onoise_spectrum from a .noise run, taken
// from the noise file's folder unless its path is absolute.

Spectrum read_onoise(const std::string& path);

struct NoiseSources {
    std::map<std::string, double>   values;
    std::map<std::string, Spectrum> spectra;

    double          value(const std::string& name) const;
    const Spectrum& spectrum(const std::string& name) const;
};

NoiseSources read_noise_sources(const std::string& path);

// ---- edges -------------------------------------------------------------------
// Time error of an edge sampled once a reference period. The part of the
// density above half the sampling rate folds flat into the band below it.

Spectrum folded_edge(const std::function<double(double)>& continuous, const std::vector<double>& f_hz,
                     double f_sample, double f_max);

// ---- sources through the loop ------------------------------------------------

struct SourcePart {
    std::string name;
    std::function<double(double)> s_phi;      // rad^2/Hz at the output, single-sided
};

std::vector<SourcePart> output_sources(const NoiseSources& noise, const LinearLoop& loop, double f_out_hz,
                                       double fref_hz, double ring_load_f);

// rms time jitter of a single-sided S_phi over the band, Simpson's rule in
// log frequency
double jitter_s(const std::function<double(double)>& s_phi, double f_out_hz, double f_start, double f_stop);

}  // namespace bobriq
