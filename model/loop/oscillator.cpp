// =============================================================================
// oscillator.cpp    Ring frequency against vctrl for each band
// =============================================================================

#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace bobriq {

constexpr double window_margin_v = 0.15;
constexpr double min_frequency_hz = 1e6;

Oscillator::Oscillator(const Characterisation& c)
    : vmid_(0.5 * c.vdd_v), window_low_(window_margin_v), window_high_(c.vdd_v - window_margin_v)
{
    for (const auto& [band, points] : c.ring) {
        std::vector<double> v, f;
        for (const auto& point : points) {
            v.push_back(point.vctrl_v);
            f.push_back(point.f_hz);
        }
        bands_.emplace(band, MonotoneCurve(v, f));
    }

    // Least-squares line of 1/f at mid against the band code, for bands the
    // search visits but the file leaves out (the bank adds capacitance
    // linearly, so the period is close to linear in the code).
    if (bands_.size() >= 2) {
        double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
        for (const auto& [band, curve] : bands_) {
            double y = 1.0 / curve.value(vmid_);
            n += 1, sx += band, sy += y, sxx += band * band, sxy += band * y;
        }
        double denominator = n * sxx - sx * sx;
        fit_step_ = (n * sxy - sx * sy) / denominator;
        fit_offset_ = (sy - fit_step_ * sx) / n;
    }
}

Oscillator::Band Oscillator::band_of(int band) const
{
    auto found = bands_.find(band);
    if (found != bands_.end())
        return {&found->second, 1.0};
    if (bands_.size() < 2 || band < 0 || band > 15)
        throw std::runtime_error("ring band " + std::to_string(band) + " is not characterised");

    // nearest characterised band, scaled by the fitted period law
    const MonotoneCurve* nearest = nullptr;
    int nearest_band = 0;
    for (const auto& [code, curve] : bands_)
        if (!nearest || std::abs(code - band) < std::abs(nearest_band - band))
            nearest = &curve, nearest_band = code;
    double factor = (fit_offset_ + fit_step_ * nearest_band) / (fit_offset_ + fit_step_ * band);
    return {nearest, factor};
}

double Oscillator::frequency(int band, double vctrl) const
{
    if (deviation_.stuck)
        return deviation_.stuck_hz;
    Band b = band_of(band);
    double mid = b.curve->value(vmid_);
    double f = mid + deviation_.kvco_scale * (b.curve->value(vctrl) - mid);

    // floor for a held end slope run far below the table
    return std::max(deviation_.ring_scale * b.factor * f, min_frequency_hz);
}

double Oscillator::slope(int band, double vctrl) const
{
    if (deviation_.stuck)
        return 0.0;
    Band b = band_of(band);
    return deviation_.ring_scale * b.factor * deviation_.kvco_scale * b.curve->slope(vctrl);
}

double Oscillator::vctrl_for(int band, double f_hz) const
{
    if (deviation_.stuck)
        throw std::runtime_error("stuck ring has no lock voltage");
    Band b = band_of(band);
    double mid = b.curve->value(vmid_);
    double f = f_hz / (deviation_.ring_scale * b.factor);
    return b.curve->inverse(mid + (f - mid) / deviation_.kvco_scale);
}

bool Oscillator::holds(int band, double f_hz) const
{
    return frequency(band, window_low_) <= f_hz && f_hz <= frequency(band, window_high_);
}

}  // namespace bobriq
