// =============================================================================
// jitter.cpp    bobriq-model jitter: lock point and jitter estimate
// =============================================================================

#include "jitter.hpp"

#include "loop_sim.hpp"
#include "oscillator.hpp"
#include "pfd_pump.hpp"
#include "phase_noise.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>

namespace bobriq {

namespace {

constexpr int    ratio         = 20;
constexpr long   lock_limit    = 6000;
constexpr int    settle_cycles = 500;
constexpr double band_start    = 10e3;
constexpr double band_stop     = 125e6;
constexpr double offset        = 1e6;

void print(const char* name, const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    std::cout << name << " = " << text << '\n';
}

struct Lock {
    int    band = 0, trim = 0;
    double vctrl_v = 0.0;
};

// The logic's own search from reset, as in the sweep's RATIO runs
Lock lock_point(const Characterisation& c)
{
    LoopSim sim(c);
    sim.hold_reset(4);
    sim.run(4);
    sim.write(reg_ratio, ratio);
    bool locked = false;
    for (long cycle = 0; cycle < lock_limit && !locked; ++cycle) {
        sim.run(1);
        locked = sim.lock();
    }
    if (!locked)
        throw std::runtime_error("jitter: no lock at N = 20");
    sim.run(settle_cycles);
    if (!sim.lock())
        throw std::runtime_error("jitter: lock lost after settling at N = 20");
    Oscillator ring(c);
    if (!ring.characterised(sim.band()))
        throw std::runtime_error("jitter: lock on band " + std::to_string(sim.band()) + ", which the file leaves out");
    return {sim.band(), sim.trim(), ring.vctrl_for(sim.band(), ratio * c.fref_hz)};
}

}  // namespace

int jitter_main(const Characterisation& c, const std::vector<std::string>& args)
{
    const Lock lock = lock_point(c);
    Oscillator ring(c);
    Pump pump(c);
    const double load = ring.load(lock.band, lock.vctrl_v);

    // gain of the phase detector, as the measured charge per pair's slope
    LinearLoop loop{};
    loop.icp_a = PfdTransfer(c, pump).at(lock.trim, lock.vctrl_v).gain_a;
    loop.kvco_hz_per_v = ring.slope(lock.band, lock.vctrl_v);
    loop.ratio = ratio;
    loop.filter = filter_values(c);
    loop.filter.c3_f += load;
    loop.delay_s = 0.5 / c.fref_hz;

    if (args.size() == 3 && args[2] == "--lock") {
        print("lock_band", "%.0f", lock.band);
        print("lock_trim", "%.0f", lock.trim);
        print("lock_vctrl_v", "%.4f", lock.vctrl_v);
        print("lock_icp_ua", "%.3f", pump.icp(lock.trim, lock.vctrl_v) * 1e6);
        print("lock_pfd_gain_ua", "%.3f", loop.icp_a * 1e6);
        return 0;
    }
    std::string table;
    if (args.size() == 5 && args[3] == "--table")
        table = args[4];
    else if (args.size() != 3)
        throw std::runtime_error("usage: bobriq-model jitter CHAR --lock | jitter CHAR NOISE [--table FILE]");

    const double f_out = ratio * c.fref_hz;
    const NoiseSources noise = read_noise_sources(args[2]);
    const auto parts = output_sources(noise, loop, f_out, c.fref_hz, load);

    // ---- figures -------------------------------------------------------------
    double total = 0.0;
    std::vector<double> each;
    for (const auto& part : parts) {
        each.push_back(jitter_s(part.s_phi, f_out, band_start, band_stop));
        total += each.back() * each.back();
    }
    double at_offset = 0.0;
    for (const auto& part : parts)
        at_offset += part.s_phi(offset);

    const double ring_pn = 10 * std::log10(std::pow(10.0, noise.value("ring_pn_thermal_1mhz_dbc") / 10) +
                                           std::pow(10.0, noise.value("ring_pn_flicker_1mhz_dbc") / 10));
    const double f0 = noise.value("ring_f0_hz");
    const double fom = ring_pn - 20 * std::log10(f0 / offset) + 10 * std::log10(noise.value("ring_power_w") / 1e-3);
    const LoopFigures figures = analyse(loop);

    print("jitter_ps", "%.4f", std::sqrt(total) * 1e12);
    for (size_t k = 0; k < parts.size(); ++k) {
        const std::string name = "jitter_" + parts[k].name + "_ps";
        print(name.c_str(), "%.4f", each[k] * 1e12);
    }
    print("pn_1mhz_dbc", "%.2f", 10 * std::log10(at_offset / 2));
    print("ring_pn_1mhz_dbc", "%.2f", ring_pn);
    print("ring_fom_db", "%.2f", fom);
    print("jitter_band", "%.0f", lock.band);
    print("jitter_trim", "%.0f", lock.trim);
    print("jitter_vctrl_v", "%.4f", lock.vctrl_v);
    print("jitter_icp_ua", "%.3f", pump.icp(lock.trim, lock.vctrl_v) * 1e6);
    print("jitter_pfd_gain_ua", "%.3f", loop.icp_a * 1e6);
    print("jitter_kvco_ghz_per_v", "%.4f", loop.kvco_hz_per_v * 1e-9);
    print("jitter_bw_mhz", "%.3f", figures.bandwidth_hz * 1e-6);

    // ---- table of L(f) by source ----------------------------------------------
    if (!table.empty()) {
        std::ofstream out(table);
        out << "# L(f) in dBc/Hz at " << f_out * 1e-9 << " GHz by source, written by bobriq-model jitter\n";
        out << "f_hz";
        for (const auto& part : parts)
            out << ' ' << part.name;
        out << " total\n";
        for (int i = 0; i <= 120; ++i) {
            const double f = band_start * std::pow(band_stop / band_start, i / 120.0);
            char text[32];
            std::snprintf(text, sizeof text, "%.6g", f);
            out << text;
            double sum = 0.0;
            for (const auto& part : parts) {
                const double s = part.s_phi(f);
                sum += s;
                std::snprintf(text, sizeof text, " %.3f", s > 0.0 ? 10 * std::log10(s / 2) : -400.0);
                out << text;
            }
            std::snprintf(text, sizeof text, " %.3f\n", 10 * std::log10(sum / 2));
            out << text;
        }
        if (!out)
            throw std::runtime_error("jitter: cannot write " + table);
    }
    return 0;
}

}  // namespace bobriq
