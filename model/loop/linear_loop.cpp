// =============================================================================
// linear_loop.cpp    Linear loop at a lock point
// =============================================================================

#include "linear_loop.hpp"

#include <cmath>
#include <stdexcept>

namespace bobriq {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double degrees = 180.0 / pi;
constexpr double f_low_hz = 1e3;
constexpr double f_high_hz = 1e10;

// Admittance of the network at the pump node over s.
std::complex<double> node_capacitance(const FilterValues& f, double omega)
{
    using C = std::complex<double>;
    const C j(0.0, 1.0);
    return f.c1_f + f.c2_f / (1.0 + j * omega * f.r2_ohm * f.c2_f) + f.c3_f / (1.0 + j * omega * f.r3_ohm * f.c3_f);
}

double closed_loop_gain(const LinearLoop& loop, double f_hz)
{
    auto l = open_loop(loop, f_hz);
    return std::abs(l / (1.0 + l));
}

}  // namespace

std::complex<double> filter_impedance(const FilterValues& f, double f_hz)
{
    const std::complex<double> j(0.0, 1.0);
    double omega = 2 * pi * f_hz;
    return 1.0 / (j * omega * node_capacitance(f, omega) * (1.0 + j * omega * f.r3_ohm * f.c3_f));
}

// L(s) = Icp Kvco Z(s) e^(-s Td) / (N s), Kvco in Hz/V.
std::complex<double> open_loop(const LinearLoop& loop, double f_hz)
{
    const std::complex<double> j(0.0, 1.0);
    double omega = 2 * pi * f_hz;
    return loop.icp_a * loop.kvco_hz_per_v * filter_impedance(loop.filter, f_hz) * std::exp(-j * omega * loop.delay_s) /
           (static_cast<double>(loop.ratio) * j * omega);
}

// Summed term by term, so no branch of atan2 wraps.
double phase_margin_at(const LinearLoop& loop, double f_hz)
{
    double omega = 2 * pi * f_hz;
    auto b = node_capacitance(loop.filter, omega);
    double margin = -std::atan2(b.imag(), b.real()) - std::atan(omega * loop.filter.r3_ohm * loop.filter.c3_f) -
                 omega * loop.delay_s;
    return margin * degrees;
}

LoopFigures analyse(const LinearLoop& loop)
{
    if (!(loop.icp_a > 0.0 && loop.kvco_hz_per_v > 0.0 && loop.ratio > 0))
        throw std::runtime_error("linear loop needs positive Icp, Kvco and N");

    // ---- unity gain, |L| falls monotonically -----------------------------------
    double low = std::log(f_low_hz), high = std::log(f_high_hz);
    if (std::abs(open_loop(loop, f_low_hz)) < 1.0 || std::abs(open_loop(loop, f_high_hz)) > 1.0)
        throw std::runtime_error("open-loop gain does not cross unity between 1 kHz and 10 GHz");
    for (int step = 0; step < 200 && high - low > 1e-13; ++step) {
        double middle = 0.5 * (low + high);
        (std::abs(open_loop(loop, std::exp(middle))) > 1.0 ? low : high) = middle;
    }
    LoopFigures figures{};
    figures.bandwidth_hz = std::exp(0.5 * (low + high));
    figures.phase_margin_deg = phase_margin_at(loop, figures.bandwidth_hz);

    // ---- closed loop on a log grid, then refined ---------------------------------
    const int points = 4000;
    double step_log = (std::log(f_high_hz) - std::log(f_low_hz)) / points;
    double peak = 1.0, peak_at = f_low_hz;
    double edge = -1.0;
    for (int i = 0; i <= points; ++i) {
        double f = std::exp(std::log(f_low_hz) + i * step_log);
        double gain = closed_loop_gain(loop, f);
        if (gain > peak)
            peak = gain, peak_at = f;
        if (gain < std::sqrt(0.5) && edge < 0.0) {
            double a = std::log(f) - step_log, b = std::log(f);
            for (int k = 0; k < 200 && b - a > 1e-13; ++k) {
                double middle = 0.5 * (a + b);
                (closed_loop_gain(loop, std::exp(middle)) >= std::sqrt(0.5) ? a : b) = middle;
            }
            edge = std::exp(0.5 * (a + b));
        }
    }
    if (edge < 0.0)
        throw std::runtime_error("closed loop has no -3 dB point below 10 GHz");

    // golden-section refinement of the peak within one grid step either side
    double a = std::log(peak_at) - step_log, b = std::log(peak_at) + step_log;
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int k = 0; k < 200 && b - a > 1e-12; ++k) {
        double x1 = b - ratio * (b - a), x2 = a + ratio * (b - a);
        if (closed_loop_gain(loop, std::exp(x1)) > closed_loop_gain(loop, std::exp(x2)))
            b = x2;
        else
            a = x1;
    }
    peak = std::max(peak, closed_loop_gain(loop, std::exp(0.5 * (a + b))));

    figures.bandwidth_3db_hz = edge;
    figures.peaking_db = 20.0 * std::log10(peak);
    return figures;
}

}  // namespace bobriq
