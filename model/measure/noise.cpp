// =============================================================================
// noise.cpp    Ring phase noise and its jitter through the loop
// =============================================================================

#include "noise.hpp"

#include "wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace bobriq {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double two_pi = 2 * pi;

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

bool ends_with(const std::string& text, const std::string& tail)
{
    return text.size() > tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

bool starts_with(const std::string& text, const std::string& head)
{
    return text.size() > head.size() && text.compare(0, head.size(), head) == 0;
}

std::vector<std::string> fields_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

// wrdata of a whole noise plot writes the frequency scale a second time as a
// vector. That column is dropped before the usual reader sees the file, which
// still reports a truncated or ragged file itself.
std::string drop_repeated_scale(const std::string& text)
{
    if (text.empty() || text.back() != '\n')
        return text;
    std::istringstream stream(text);
    std::ostringstream out;
    std::string line;
    bool header = false;
    while (std::getline(stream, line)) {
        auto fields = fields_of(line);
        if (!header && !fields.empty()) {
            header = true;
            if (fields.size() < 3 || fields[1] != fields[0])
                return text;
        }
        if (fields.size() >= 2)
            fields.erase(fields.begin() + 1);
        for (size_t i = 0; i < fields.size(); ++i)
            out << (i ? " " : "") << fields[i];
        out << '\n';
    }
    return out.str();
}

}  // namespace

// ---- noise file --------------------------------------------------------------

static NoiseFile parse_noise_file(const std::string& path);


NoiseFile read_noise_file(const std::string& path)
{
    try {
        return parse_noise_file(path);
    } catch (const MeasureError& error) {
        fail(path + ": " + error.what());
    }
}

static NoiseFile parse_noise_file(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        fail("cannot open file");
    std::ostringstream content;
    content << file.rdbuf();
    const Waveform wave = parse_wrdata(drop_repeated_scale(content.str()), path);

    NoiseFile noise;
    noise.f_low = wave.time.front();
    noise.f_high = wave.time.back();
    if (!(noise.f_low > 0.0 && noise.f_high > noise.f_low))
        fail("noise frequencies must be positive and rising");

    // A column NAME_1overf marks NAME as a device total. Other per-device
    // columns are either a source of such a device or a device with no
    // flicker noise (a resistor).
    std::set<std::string> flicker_devices;
    for (const auto& name : wave.names)
        if (starts_with(name, "onoise_") && ends_with(name, "_1overf"))
            flicker_devices.insert(name.substr(7, name.size() - 7 - 7));
    if (flicker_devices.empty())
        fail("no per-device flicker noise (run .noise with a points-per-summary value)");

    for (size_t c = 0; c < wave.names.size(); ++c) {
        const std::string& name = wave.names[c];
        if (!starts_with(name, "onoise_") || name == "onoise_spectrum" || starts_with(name, "onoise_total"))
            continue;
        const std::string device = name.substr(7);
        if (flicker_devices.count(device)) {
            const auto& flicker = wave.column("onoise_" + device + "_1overf");
            const double total = wave.columns[c].front();
            DeviceDensity density;
            density.flicker_low = flicker.front() * flicker.front();
            density.flicker_high = flicker.back() * flicker.back();
            density.thermal = std::max(0.0, total * total - density.flicker_low);
            noise.devices[device] = density;
            continue;
        }
        bool source = false;
        for (const auto& owner : flicker_devices)
            source = source || starts_with(device, owner + "_");
        if (!source) {
            const double total = wave.columns[c].front();
            noise.devices[device].thermal = total * total;
        }
    }
    return noise;
}

// ---- phase noise -------------------------------------------------------------
// Thermal noise is white and uncorrelated from one instant of the cycle to the
// next, so its effective sensitivity adds in power over the cycle. Flicker is
// slow, so each device's noise is summed in amplitude over the cycle first,
// and devices then add in power. A device that drives several nodes (the
// supply header) is taken as driving them all with the same sign.

double PhaseNoise::ssb_thermal(double f) const
{
    return thermal / (f * f) / 2;
}

double PhaseNoise::ssb_flicker(double f) const
{
    return flicker * std::pow(f_ref / f, slope) / (f * f) / 2;
}

double PhaseNoise::ssb(double f) const
{
    return ssb_thermal(f) + ssb_flicker(f);
}

DeviceParts device_parts(const std::vector<NoiseState>& states)
{
    if (states.empty())
        fail("no sampled states");
    const size_t nodes = states.front().sensitivity.size();
    for (const auto& state : states)
        if (state.sensitivity.size() != nodes || state.nodes.size() != nodes)
            fail("every state must hold every node");

    std::set<std::string> devices;
    for (const auto& state : states)
        for (const auto& node : state.nodes)
            for (const auto& entry : node)
                devices.insert(entry.first);

    DeviceParts parts;
    const double count = static_cast<double>(states.size());
    for (const auto& device : devices) {
        DevicePart part;
        double low = 0.0, high = 0.0;
        for (const auto& state : states) {
            double white = 0.0, slow_low = 0.0, slow_high = 0.0;
            for (size_t k = 0; k < nodes; ++k) {
                const auto found = state.nodes[k].find(device);
                if (found == state.nodes[k].end())
                    continue;
                const double s = state.sensitivity[k];
                white += s * std::sqrt(found->second.thermal);
                slow_low += s * std::sqrt(found->second.flicker_low);
                slow_high += s * std::sqrt(found->second.flicker_high);
            }
            part.thermal += white * white / count;
            low += slow_low / count;
            high += slow_high / count;
        }
        part.flicker_low = low * low;
        part.flicker_high = high * high;
        parts[device] = part;
    }
    return parts;
}

PhaseNoise phase_noise(const DeviceParts& parts, double f_low, double f_high)
{
    if (!(f_low > 0.0 && f_high > f_low))
        fail("noise frequencies must be positive and rising");
    double thermal = 0.0, flicker_low = 0.0, flicker_high = 0.0;
    for (const auto& entry : parts) {
        thermal += entry.second.thermal;
        flicker_low += entry.second.flicker_low;
        flicker_high += entry.second.flicker_high;
    }

    PhaseNoise noise;
    noise.thermal = thermal / (two_pi * two_pi);
    noise.f_ref = f_low;
    noise.flicker = flicker_low / (two_pi * two_pi);
    if (flicker_low > 0.0 && flicker_high > 0.0)
        noise.slope = std::log(flicker_low / flicker_high) / std::log(f_high / f_low);
    return noise;
}

PhaseNoise phase_noise(const std::vector<NoiseState>& states, double f_low, double f_high)
{
    return phase_noise(device_parts(states), f_low, f_high);
}

// ---- waveform against kicks --------------------------------------------------

double TermChoice::ratio() const
{
    if (waveform > 0.0)
        return kicks / waveform;
    return kicks > 0.0 ? HUGE_VAL : 1.0;
}

TermChoice choose_term(const TermParts& waveform, const TermParts& kicks, double tolerance)
{
    if (waveform.size() != kicks.size())
        fail("both estimates must hold the same devices");
    if (!(tolerance >= 0.0))
        fail("tolerance must not be negative");
    const double limit = 1.0 + tolerance;

    TermChoice term;
    double waveform_high = 0.0, kicks_high = 0.0, from_kicks = 0.0;
    for (size_t i = 0; i < waveform.size(); ++i) {
        const auto& w = waveform[i];
        const auto& k = kicks[i];
        if (!(w.first >= 0.0 && w.second >= 0.0 && k.first >= 0.0 && k.second >= 0.0))
            fail("a device's part is negative or not a number");
        term.waveform += w.first;
        term.kicks += k.first;
        waveform_high += w.second;
        kicks_high += k.second;
        if (k.first > limit * w.first) {
            term.taken += k.first;
            term.taken_high += k.second;
            from_kicks += k.first;
        } else {
            term.taken += w.first;
            term.taken_high += w.second;
        }
    }

    // A whole term apart by more than the tolerance never stays under the kicks.
    if (term.kicks > limit * term.waveform && term.taken < term.kicks) {
        term.taken = term.kicks;
        term.taken_high = kicks_high;
        from_kicks = term.kicks;
    }
    term.kicks_share = term.taken > 0.0 ? from_kicks / term.taken : 0.0;
    return term;
}

NoiseChoice larger_estimate(const DeviceParts& waveform, const DeviceParts& kicks, double f_low, double f_high,
                            double tolerance)
{
    if (!(f_low > 0.0 && f_high > f_low))
        fail("noise frequencies must be positive and rising");
    std::set<std::string> devices;
    for (const auto& entry : waveform)
        devices.insert(entry.first);
    for (const auto& entry : kicks)
        devices.insert(entry.first);

    TermParts thermal_waveform, thermal_kicks, flicker_waveform, flicker_kicks;
    for (const auto& device : devices) {
        const auto w = waveform.find(device);
        const auto k = kicks.find(device);
        const DevicePart a = w == waveform.end() ? DevicePart{} : w->second;
        const DevicePart b = k == kicks.end() ? DevicePart{} : k->second;
        thermal_waveform.emplace_back(a.thermal, a.thermal);
        thermal_kicks.emplace_back(b.thermal, b.thermal);
        flicker_waveform.emplace_back(a.flicker_low, a.flicker_high);
        flicker_kicks.emplace_back(b.flicker_low, b.flicker_high);
    }

    NoiseChoice choice;
    choice.thermal = choose_term(thermal_waveform, thermal_kicks, tolerance);
    choice.flicker = choose_term(flicker_waveform, flicker_kicks, tolerance);
    choice.noise.thermal = choice.thermal.taken / (two_pi * two_pi);
    choice.noise.flicker = choice.flicker.taken / (two_pi * two_pi);
    choice.noise.f_ref = f_low;
    if (choice.flicker.taken > 0.0 && choice.flicker.taken_high > 0.0)
        choice.noise.slope = std::log(choice.flicker.taken / choice.flicker.taken_high) / std::log(f_high / f_low);
    return choice;
}

double figure_of_merit(double ssb_dbc, double offset, double f0, double power)
{
    if (!(offset > 0.0 && f0 > 0.0 && power > 0.0))
        fail("figure of merit needs a positive offset, carrier and power");
    return ssb_dbc - 20 * std::log10(f0 / offset) + 10 * std::log10(power / 1e-3);
}

// ---- loop --------------------------------------------------------------------

std::complex<double> Loop::open_loop(double f) const
{
    const std::complex<double> s(0.0, two_pi * f);
    std::complex<double> admittance = s * c1;
    if (c2 > 0.0)
        admittance += 1.0 / (r2 + 1.0 / (s * c2));
    std::complex<double> to_vctrl = 1.0;
    if (c3 > 0.0) {
        admittance += 1.0 / (r3 + 1.0 / (s * c3));
        to_vctrl = 1.0 / (1.0 + s * r3 * c3);
    }
    const std::complex<double> impedance = to_vctrl / admittance;
    return gain * impedance / s * std::exp(-s * delay);
}

double Loop::highpass(double f) const
{
    return 1.0 / std::norm(1.0 + open_loop(f));
}

double Loop::crossover() const
{
    double low = 1e3, high = 1e10;
    if (std::abs(open_loop(low)) < 1.0 || std::abs(open_loop(high)) > 1.0)
        fail("open loop does not cross unity between 1 kHz and 10 GHz");
    for (int i = 0; i < 200; ++i) {
        const double mid = std::sqrt(low * high);
        (std::abs(open_loop(mid)) > 1.0 ? low : high) = mid;
    }
    return std::sqrt(low * high);
}

Loop plan_loop(double rscale, double cscale)
{
    if (!(rscale > 0.0 && cscale > 0.0))
        fail("rscale and cscale must be positive");
    Loop loop;
    loop.gain = 150e-6 * 90e6;
    loop.c1 = 1.0e-12 * cscale;
    loop.r2 = 3.7e3 * rscale;
    loop.c2 = 31e-12 * cscale;
    loop.r3 = 14e3 * rscale;
    loop.c3 = 0.1e-12 * cscale;
    loop.delay = 2e-9;
    return loop;
}

// ---- jitter ------------------------------------------------------------------
// Simpson's rule in log frequency. sigma_phi^2 = 2 * integral of L(f) |1 - H|^2.

double integrated_jitter(const std::function<double(double)>& ssb, const std::function<double(double)>& highpass,
                         double f0, double f_start, double f_stop)
{
    if (!(f0 > 0.0 && f_start > 0.0 && f_stop > f_start))
        fail("jitter needs a positive carrier and a rising band");
    const int intervals = 20000;
    const double step = std::log(f_stop / f_start) / intervals;
    double sum = 0.0;
    for (int i = 0; i <= intervals; ++i) {
        const double f = f_start * std::exp(step * i);
        const double weight = (i == 0 || i == intervals) ? 1.0 : (i % 2 ? 4.0 : 2.0);
        sum += weight * 2 * ssb(f) * highpass(f) * f;
    }
    const double variance = sum * step / 3;
    return std::sqrt(variance) / (two_pi * f0);
}

}  // namespace bobriq
