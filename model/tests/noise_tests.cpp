// =============================================================================
// noise_tests.cpp    Known-answer tests for the jitter estimate
// =============================================================================

#include "linear_loop.hpp"
#include "phase_noise.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

#include <sys/wait.h>

using namespace bobriq;

namespace {

constexpr double pi = 3.14159265358979323846;

const std::string cases_dir = NOISE_CASES;

int failures = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        std::cout << "FAIL: " << what << '\n';
        ++failures;
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text.precision(12);
    text << what << ": " << value << " against " << expected << " +- " << tolerance;
    check(std::fabs(value - expected) <= tolerance, text.str());
}

std::string write_case(const std::string& name, const std::string& text)
{
    std::ofstream(name) << text;
    return name;
}

template <typename F>
void check_throws(F body, const std::string& what)
{
    try {
        body();
    } catch (const NoiseFileError&) {
        return;
    }
    check(false, what + " was accepted");
}

LinearLoop plan_loop()
{
    LinearLoop loop{};
    loop.icp_a = 80e-6;
    loop.kvco_hz_per_v = 3.2e9;
    loop.ratio = 20;
    loop.filter = {1.0e-12, 3.7e3, 31e-12, 14e3, 0.1e-12 + 14e-15};
    loop.delay_s = 2e-9;
    return loop;
}

// ---- .noise output -----------------------------------------------------------

// Two 1 kOhm resistors in parallel at 27 C
void onoise_resistor()
{
    const Spectrum s = read_onoise(cases_dir + "/noise_onoise.txt");
    const double expected = 4 * 1.380649e-23 * 300.15 * 500;
    check(s.f_hz.size() == 5, "five points");
    for (double d : s.density)
        check_near(d / expected, 1.0, 2e-3, "density against 4kTR");
}

void onoise_missing()
{
    check_throws([] { read_onoise("no_such_noise.txt"); }, "a missing .noise output");
    check_throws([] { read_onoise(write_case("onoise_empty.txt", "")); }, "an empty .noise output");
}

void onoise_garbled()
{
    check_throws([] { read_onoise(write_case("onoise_header.txt", "frequency inoise_spectrum\n1e3 1e-9\n1e4 1e-9\n")); },
                 "a .noise output of the wrong vector");
    check_throws([] { read_onoise(write_case("onoise_word.txt", "frequency onoise_spectrum\n1e3 1e-9\n1e4 abc\n")); },
                 "a .noise row with a word");
    check_throws([] { read_onoise(write_case("onoise_ragged.txt", "frequency onoise_spectrum\n1e3 1e-9\n1e4\n")); },
                 "a ragged .noise row");
    check_throws([] { read_onoise(write_case("onoise_order.txt", "frequency onoise_spectrum\n1e4 1e-9\n1e3 1e-9\n")); },
                 "falling .noise frequencies");
    check_throws([] { read_onoise(write_case("onoise_short.txt", "frequency onoise_spectrum\n1e3 1e-9\n")); },
                 "a .noise output of one point");
}

// ---- noise file ----------------------------------------------------------------

void noise_file_reads()
{
    const NoiseSources noise = read_noise_sources(cases_dir + "/noise_sources.txt");
    check_near(noise.value("pump_duty"), 0.01, 1e-15, "pump duty");
    check_near(noise.spectrum("filter").at(3e3), 8.287e-18, 1e-20, "spectrum read from its own folder");
    check_throws([&] { noise.value("no_such_value"); }, "a missing value");
}

void noise_file_faults()
{
    check_throws([] { read_noise_sources("no_such_noise_file.txt"); }, "a missing noise file");
    check_throws([] { read_noise_sources(write_case("sources_word.txt", "value pump_duty 0.0x1\n")); },
                 "a value that is not a number");
    check_throws([] { read_noise_sources(write_case("sources_line.txt", "value pump_duty 0.01\nnoise 1 2\n")); },
                 "an unknown line");
    check_throws([] { read_noise_sources(write_case("sources_twice.txt", "value a 1\nvalue a 2\n")); },
                 "a value given twice");
    check_throws([] { read_noise_sources(write_case("sources_file.txt", "spectrum filter no_such_noise.txt\n")); },
                 "a spectrum whose .noise output is missing");
    check_throws([] { read_noise_sources(write_case("sources_empty.txt", "# nothing\n")); }, "an empty noise file");
}

// ---- spectra and integrals -----------------------------------------------------

void spectrum_power_law()
{
    Spectrum s{{1e3, 1e5}, {1.0, 1e-4}};
    check_near(s.at(1e4), 1e-2, 1e-12, "1/f^2 halfway in log");
    check_near(s.at(10.0), 1.0, 0.0, "held below the first point");
    check_near(s.integral(1e3, 1e5) , 1e3 * (1 - 1e-2), 1e-2, "integral of a 1/f^2 density");
}

// S_phi = A / f^2 from f1 to f2 gives sigma_phi^2 = A (1/f1 - 1/f2).
void jitter_known_spectrum()
{
    const double a = 1e-3, f0 = 5e9, f1 = 10e3, f2 = 125e6;
    const double expected = std::sqrt(a * (1 / f1 - 1 / f2)) / (2 * pi * f0);
    check_near(jitter_s([a](double f) { return a / (f * f); }, f0, f1, f2) / expected, 1.0, 1e-6,
               "jitter of a 1/f^2 spectrum");
    const double white = 1e-14;
    check_near(jitter_s([white](double) { return white; }, f0, f1, f2),
               std::sqrt(white * (f2 - f1)) / (2 * pi * f0), 1e-19, "jitter of a white spectrum");
}

// Folding keeps the variance of a white density that runs to f_max.
void fold_keeps_variance()
{
    const double s0 = 2e-30, fs = 250e6, f_max = 1e12;
    const Spectrum folded = folded_edge([s0](double) { return s0; }, {1e3, 1e6, 1e8}, fs, f_max);
    check_near(folded.at(1e6) / (s0 * f_max / (fs / 2)), 1.0, 1e-3, "folded level");
    check_near(folded.f_hz.back(), fs / 2, 0.0, "folded band ends at half the rate");
}

// ---- sources through the loop ----------------------------------------------------

void ring_through_highpass()
{
    const LinearLoop loop = plan_loop();
    const NoiseSources noise = read_noise_sources(cases_dir + "/noise_sources.txt");
    const auto parts = output_sources(noise, loop, 5e9, 250e6, 14e-15);
    check(parts.size() == 6, "six sources");
    check(parts.front().name == "ring", "ring first");
    const double f = 50e6;
    const double l = std::pow(10.0, -8.2) * std::pow(1e6 / f, 2) + std::pow(10.0, -8.6) * std::pow(1e6 / f, 3);
    const double error = 1.0 / std::norm(1.0 + open_loop(loop, f));
    check_near(parts.front().s_phi(f) / (2 * l * error), 1.0, 1e-9, "ring S_phi is 2 L |1 - H|^2");
    check(parts.front().s_phi(10e3) < 1e-3 * 2 * std::pow(10.0, -8.2) * 1e4, "ring suppressed inside the loop");
}

// Pump noise reaches the output as i Z Kvco / f through 1 - H.
void pump_through_filter()
{
    const LinearLoop loop = plan_loop();
    const NoiseSources noise = read_noise_sources(cases_dir + "/noise_sources.txt");
    const auto parts = output_sources(noise, loop, 5e9, 250e6, 14e-15);
    const double f = 1e6;
    const double expected = 8.287e-18 * std::norm(filter_impedance(loop.filter, f)) *
                            std::pow(loop.kvco_hz_per_v / f, 2) / std::norm(1.0 + open_loop(loop, f));
    check(parts[1].name == "pump", "pump second");
    check_near(parts[1].s_phi(f) / expected, 1.0, 2e-3, "pump S_phi");
}

#ifdef MODEL_TOOL
int model_status(const std::string& arguments, const std::string& output)
{
    const std::string command = std::string(MODEL_TOOL) + " " + arguments + " > " + output + " 2>&1";
    const int raw = std::system(command.c_str());
    return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
}

void cli_jitter()
{
    const std::string chars = cases_dir + "/model_tt.char";
    check(model_status("jitter " + chars + " " + cases_dir + "/noise_sources.txt", "cli_jitter.out") == 0,
          "jitter of the typed noise file runs");
    std::map<std::string, double> figures;
    std::ifstream out("cli_jitter.out");
    std::string name, equals;
    double value = 0.0;
    while (out >> name >> equals >> value)
        figures[name] = value;
    double sum = 0.0;
    for (const char* part : {"ring", "pump", "filter", "refbuf", "pfd", "divider"}) {
        const std::string key = std::string("jitter_") + part + "_ps";
        check(figures.count(key) == 1, key + " printed");
        sum += figures[key] * figures[key];
    }
    check(figures.count("jitter_ps") == 1, "jitter_ps printed");
    check_near(figures["jitter_ps"], std::sqrt(sum), 2e-4, "jitter is the parts added in power");
    check(model_status("jitter " + chars + " no_such_noise_file.txt", "cli_missing.out") != 0,
          "jitter of a missing noise file fails");
    const std::string garbled = write_case("cli_garbled_noise.txt", "value pump_duty 0.01\nspectrum filter no_such.txt\n");
    check(model_status("jitter " + chars + " " + garbled, "cli_garbled.out") != 0, "jitter of a garbled noise file fails");
}
#endif

const std::map<std::string, std::function<void()>> cases = {
    {"onoise_resistor", onoise_resistor},
    {"onoise_missing", onoise_missing},
    {"onoise_garbled", onoise_garbled},
    {"noise_file_reads", noise_file_reads},
    {"noise_file_faults", noise_file_faults},
    {"spectrum_power_law", spectrum_power_law},
    {"jitter_known_spectrum", jitter_known_spectrum},
    {"fold_keeps_variance", fold_keeps_variance},
    {"ring_through_highpass", ring_through_highpass},
    {"pump_through_filter", pump_through_filter},
#ifdef MODEL_TOOL
    {"cli_jitter", cli_jitter},
#endif
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2 || !cases.count(argv[1])) {
        std::cerr << "usage: noise_tests CASE\n";
        return 2;
    }
    try {
        cases.at(argv[1])();
    } catch (const std::exception& error) {
        std::cout << "FAIL: unexpected error: " << error.what() << '\n';
        ++failures;
    }
    std::cout << (failures ? "FAILED " : "PASSED ") << argv[1] << '\n';
    return failures ? 1 : 0;
}
