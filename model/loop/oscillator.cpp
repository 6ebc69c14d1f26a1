// =============================================================================
// oscillator.cpp    Ring frequency against vctrl for each band
// =============================================================================

#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace bobriq {

constexpr double window_margin_v = 0.15;
constexpr double min_frequency_hz = 1e6;

Oscillator::Oscillator(const Characterisation& c)
    : vmid_(0.5 * c.vdd_v), window_low_(window_margin_v), window_high_(c.vdd_v - window_margin_v)
{
    for (const auto& [band, points] : c.ring) {
        std::vector<double> v, f, load;
        for (const auto& point : points) {
            v.push_back(point.vctrl_v);
            f.push_back(point.f_hz);
            load.push_back(point.load_f);
        }
        bands_.emplace(band, Band{MonotoneCurve(v, f), TableCurve(v, load)});
    }
}

// A band that the file leaves out has no stand-in, since its frequency would
// come from no circuit.
const Oscillator::Band& Oscillator::band_of(int band) const
{
    auto found = bands_.find(band);
    if (found != bands_.end())
        return found->second;
    std::string list;
    for (const auto& entry : bands_)
        list += (list.empty() ? "" : " ") + std::to_string(entry.first);
    throw std::runtime_error("ring band " + std::to_string(band) +
                             " is not in the characterisation, which holds bands " + list);
}

double Oscillator::frequency(int band, double vctrl) const
{
    if (deviation_.stuck)
        return deviation_.stuck_hz;
    const MonotoneCurve& curve = band_of(band).frequency;
    double mid = curve.value(vmid_);
    double f = mid + deviation_.kvco_scale * (curve.value(vctrl) - mid);

    // floor for a held end slope run far below the table
    return std::max(deviation_.ring_scale * f, min_frequency_hz);
}

double Oscillator::slope(int band, double vctrl) const
{
    if (deviation_.stuck)
        return 0.0;
    return deviation_.ring_scale * deviation_.kvco_scale * band_of(band).frequency.slope(vctrl);
}

double Oscillator::vctrl_for(int band, double f_hz) const
{
    if (deviation_.stuck)
        throw std::runtime_error("stuck ring has no lock voltage");
    const MonotoneCurve& curve = band_of(band).frequency;
    double mid = curve.value(vmid_);
    double f = f_hz / deviation_.ring_scale;
    return curve.inverse(mid + (f - mid) / deviation_.kvco_scale);
}

double Oscillator::load(int band, double vctrl) const
{
    return band_of(band).load.value(vctrl);
}

bool Oscillator::holds(int band, double f_hz) const
{
    return frequency(band, window_low_) <= f_hz && f_hz <= frequency(band, window_high_);
}

}  // namespace bobriq
