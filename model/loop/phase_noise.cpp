// =============================================================================
// phase_noise.cpp    Phase noise by source through the linear loop
// =============================================================================

#include "phase_noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>

namespace bobriq {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double two_pi = 2 * pi;

[[noreturn]] void fail(const std::string& message)
{
    throw NoiseFileError(message);
}

bool read_number(const std::string& text, double& value)
{
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && *end == '\0' && std::isfinite(value);
}

// vctrl's source impedance with the pump open: C3 against R3 into the pump
// node, which holds C1 and R2 in series with C2
std::complex<double> filter_output_impedance(double c1, double r2, double c2, double r3, double c3, double f)
{
    const std::complex<double> s(0.0, two_pi * f);
    const std::complex<double> pump_node = 1.0 / (s * c1 + 1.0 / (r2 + 1.0 / (s * c2)));
    return 1.0 / (s * c3 + 1.0 / (r3 + pump_node));
}

}  // namespace

// ---- spectra -----------------------------------------------------------------

double Spectrum::at(double f) const
{
    if (f_hz.empty())
        fail("empty spectrum");
    if (f <= f_hz.front())
        return density.front();
    if (f >= f_hz.back())
        return density.back();
    const size_t i = static_cast<size_t>(std::upper_bound(f_hz.begin(), f_hz.end(), f) - f_hz.begin());
    const double a = density[i - 1], b = density[i];
    const double x = std::log(f / f_hz[i - 1]) / std::log(f_hz[i] / f_hz[i - 1]);
    if (a <= 0.0 || b <= 0.0)
        return a + (b - a) * x;
    return a * std::pow(b / a, x);
}

double Spectrum::integral(double f_start, double f_stop) const
{
    if (!(f_start > 0.0 && f_stop > f_start))
        return 0.0;
    const int steps = 4000;
    const double step = std::log(f_stop / f_start) / steps;
    double sum = 0.0;
    for (int i = 0; i <= steps; ++i) {
        const double f = f_start * std::exp(step * i);
        sum += (i == 0 || i == steps ? 0.5 : 1.0) * at(f) * f;
    }
    return sum * step;
}

// ---- noise file --------------------------------------------------------------

double NoiseSources::value(const std::string& name) const
{
    const auto found = values.find(name);
    if (found == values.end())
        fail("noise file has no value " + name);
    return found->second;
}

const Spectrum& NoiseSources::spectrum(const std::string& name) const
{
    const auto found = spectra.find(name);
    if (found == spectra.end())
        fail("noise file has no density " + name);
    return found->second;
}

// wrdata of onoise_spectrum from a .noise run, squared to a density
Spectrum read_onoise(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot open .noise output");
    std::string line;
    if (!std::getline(file, line))
        fail(path + ": empty .noise output");
    std::istringstream head(line);
    std::string scale, vector, extra;
    if (!(head >> scale >> vector) || scale != "frequency" || vector != "onoise_spectrum" || (head >> extra))
        fail(path + ": header is not 'frequency onoise_spectrum'");
    Spectrum spectrum;
    int number = 1;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream stream(line);
        std::string a, b, rest;
        if (!(stream >> a))
            continue;
        double f = 0.0, v = 0.0;
        if (!(stream >> b) || (stream >> rest) || !read_number(a, f) || !read_number(b, v))
            fail(path + ":" + std::to_string(number) + ": row is not two numbers");
        if (!(f > 0.0) || v < 0.0 || (!spectrum.f_hz.empty() && f <= spectrum.f_hz.back()))
            fail(path + ":" + std::to_string(number) + ": frequency must be positive and rising, noise at least zero");
        spectrum.f_hz.push_back(f);
        spectrum.density.push_back(v * v);
    }
    if (spectrum.f_hz.size() < 2)
        fail(path + ": fewer than two noise points");
    return spectrum;
}

NoiseSources read_noise_sources(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot open file");
    NoiseSources noise;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty() || fields[0][0] == '#')
            continue;

        if (fields[0] == "value" && fields.size() == 3) {
            double x = 0.0;
            if (!read_number(fields[2], x))
                fail(where + "'" + fields[2] + "' is not a number");
            if (noise.values.count(fields[1]))
                fail(where + "value " + fields[1] + " given twice");
            noise.values[fields[1]] = x;
        } else if (fields[0] == "density" && fields.size() == 4) {
            double f = 0.0, s = 0.0;
            if (!read_number(fields[2], f) || !read_number(fields[3], s))
                fail(where + "density line holds a field that is not a number");
            if (!(f > 0.0) || s < 0.0)
                fail(where + "density needs a positive frequency and a density of at least zero");
            Spectrum& spectrum = noise.spectra[fields[1]];
            if (!spectrum.f_hz.empty() && f <= spectrum.f_hz.back())
                fail(where + "frequencies of " + fields[1] + " do not rise");
            spectrum.f_hz.push_back(f);
            spectrum.density.push_back(s);
        } else if (fields[0] == "spectrum" && fields.size() == 3) {
            if (noise.spectra.count(fields[1]))
                fail(where + "density " + fields[1] + " given twice");
            const std::string folder = path.find('/') == std::string::npos ? "" : path.substr(0, path.rfind('/') + 1);
            const std::string file = fields[2].front() == '/' ? fields[2] : folder + fields[2];
            noise.spectra[fields[1]] = read_onoise(file);
        } else {
            fail(where + "line not understood: " + line);
        }
    }
    if (noise.values.empty() && noise.spectra.empty())
        fail(path + ": no noise lines");
    for (const auto& entry : noise.spectra)
        if (entry.second.f_hz.size() < 2)
            fail(path + ": density " + entry.first + " has fewer than two points");
    return noise;
}

// ---- edges -------------------------------------------------------------------

Spectrum folded_edge(const std::function<double(double)>& continuous, const std::vector<double>& f_hz,
                     double f_sample, double f_max)
{
    const double nyquist = f_sample / 2;
    Spectrum above;
    const int steps = 2000;
    for (int i = 0; i <= steps; ++i) {
        const double f = nyquist * std::pow(f_max / nyquist, static_cast<double>(i) / steps);
        above.f_hz.push_back(f);
        above.density.push_back(continuous(f));
    }
    const double floor = f_max > nyquist ? above.integral(nyquist, f_max) / nyquist : 0.0;

    Spectrum folded;
    for (double f : f_hz) {
        if (f >= nyquist)
            break;
        folded.f_hz.push_back(f);
        folded.density.push_back(continuous(f) + floor);
    }
    folded.f_hz.push_back(nyquist);
    folded.density.push_back(continuous(nyquist) + floor);
    return folded;
}

// ---- sources through the loop ------------------------------------------------

std::vector<SourcePart> output_sources(const NoiseSources& noise, const LinearLoop& loop, double f_out_hz,
                                       double fref_hz, double ring_load_f)
{
    using C = std::complex<double>;
    auto error = [&loop](double f) { return 1.0 / std::norm(1.0 + open_loop(loop, f)); };
    auto lowpass = [&loop](double f) {
        const C g = open_loop(loop, f);
        return std::norm(g / (1.0 + g));
    };
    const double kvco = loop.kvco_hz_per_v;
    auto vctrl_to_phase = [kvco](double f) { return kvco * kvco / (f * f); };

    std::vector<SourcePart> parts;

    // ring: L(f) from its 1 MHz figures, scaled to the output frequency
    const double f0 = noise.value("ring_f0_hz");
    const double thermal = std::pow(10.0, noise.value("ring_pn_thermal_1mhz_dbc") / 10);
    const double flicker = std::pow(10.0, noise.value("ring_pn_flicker_1mhz_dbc") / 10);
    const double slope = noise.value("ring_flicker_slope");
    const double scale = (f_out_hz / f0) * (f_out_hz / f0);
    parts.push_back({"ring", [=](double f) {
                         const double x = 1e6 / f;
                         return 2 * scale * (thermal * x * x + flicker * std::pow(x, 2 + slope)) * error(f);
                     }});

    // pump: on through the reset overlap, off for the rest of the period
    const double duty = noise.value("pump_duty");
    if (!(duty >= 0.0 && duty <= 1.0))
        fail("pump duty must lie in [0, 1]");
    const Spectrum pump_on = noise.spectrum("pump_on");
    const Spectrum pump_off = noise.spectrum("pump_off");
    parts.push_back({"pump", [=, &loop](double f) {
                         const double current = duty * pump_on.at(f) + (1 - duty) * pump_off.at(f);
                         return current * std::norm(filter_impedance(loop.filter, f)) * vctrl_to_phase(f) *
                                error(f);
                     }});

    // filter: open-circuit noise at vctrl, divided down by the ring's load
    const Spectrum filter = noise.spectrum("filter");
    const FilterValues values = loop.filter;
    const double c3 = values.c3_f - ring_load_f;
    if (!(c3 > 0.0 && ring_load_f >= 0.0))
        fail("ring load must lie between zero and C3 with the load");
    parts.push_back({"filter", [=](double f) {
                         const C out = filter_output_impedance(values.c1_f, values.r2_ohm, values.c2_f,
                                                               values.r3_ohm, c3, f);
                         const C load = ring_load_f > 0.0 ? 1.0 / C(0.0, two_pi * f * ring_load_f) : C(1e300);
                         return filter.at(f) * std::norm(load / (load + out)) * vctrl_to_phase(f) * error(f);
                     }});

    // edges: each stage's noise charge over its transition, in time at its
    // drive current, sampled once a reference period
    std::vector<double> grid = pump_on.f_hz;
    const double edge_phase = (two_pi * f_out_hz) * (two_pi * f_out_hz);
    auto edge = [&](const std::string& block, double copies) {
        std::vector<std::function<double(double)>> terms;
        double f_max = 0.0;
        for (const auto& entry : noise.spectra) {
            const std::string& name = entry.first;
            if (name.compare(0, block.size() + 6, block + "_stage") != 0)
                continue;
            const Spectrum current_noise = entry.second;
            const double tau = noise.value(name + "_tau_s");
            const double drive = noise.value(name + "_current_a");
            if (!(tau > 0.0 && drive > 0.0))
                fail(name + " transition time and drive current must be positive");
            f_max = std::max(f_max, current_noise.f_hz.back());
            terms.push_back([current_noise, tau, drive](double f) {
                const double x = pi * f * tau;
                const double window = x < 1e-6 ? 1.0 : std::sin(x) / x;
                return current_noise.at(f) * tau * tau * window * window / (drive * drive);
            });
        }
        if (terms.empty())
            fail("noise file has no stage of " + block);
        auto sum = [terms](double f) {
            double s = 0.0;
            for (const auto& term : terms)
                s += term(f);
            return s;
        };
        const Spectrum time = folded_edge(sum, grid, fref_hz, f_max);
        parts.push_back({block, [=](double f) {
                             return f >= time.f_hz.back() ? 0.0 : copies * edge_phase * time.at(f) * lowpass(f);
                         }});
    };
    // The PFD counts twice, for its reference and divider flops.
    edge("refbuf", 1);
    edge("pfd", 2);
    edge("divider", 1);
    return parts;
}

double jitter_s(const std::function<double(double)>& s_phi, double f_out_hz, double f_start, double f_stop)
{
    if (!(f_out_hz > 0.0 && f_start > 0.0 && f_stop > f_start))
        fail("jitter needs a positive carrier and a rising band");
    const int intervals = 4000;
    const double step = std::log(f_stop / f_start) / intervals;
    double sum = 0.0;
    for (int i = 0; i <= intervals; ++i) {
        const double f = f_start * std::exp(step * i);
        const double weight = (i == 0 || i == intervals) ? 1.0 : (i % 2 ? 4.0 : 2.0);
        sum += weight * s_phi(f) * f;
    }
    return std::sqrt(sum * step / 3) / (two_pi * f_out_hz);
}

}  // namespace bobriq
