// =============================================================================
// oscillator.hpp    Ring frequency against vctrl for each band
// =============================================================================

#pragma once

#include "characterisation.hpp"
#include "curve.hpp"

#include <map>

namespace bobriq {

struct RingDeviation {
    double ring_scale = 1.0;
    double kvco_scale = 1.0;
    bool   stuck      = false;
    double stuck_hz   = 0.0;
};

class Oscillator {
public:
    explicit Oscillator(const Characterisation& c);

    void set_deviation(const RingDeviation& deviation) { deviation_ = deviation; }
    const RingDeviation& deviation() const { return deviation_; }

    bool   characterised(int band) const { return bands_.count(band) > 0; }
    double frequency(int band, double vctrl) const;
    double slope(int band, double vctrl) const;        // Hz/V, local
    double vctrl_for(int band, double f_hz) const;     // may lie outside the window
    double load(int band, double vctrl) const;         // F on vctrl
    double window_low() const { return window_low_; }
    double window_high() const { return window_high_; }
    bool   holds(int band, double f_hz) const;

private:
    struct Band {
        MonotoneCurve frequency;
        TableCurve    load;
    };
    const Band& band_of(int band) const;

    std::map<int, Band> bands_;
    double vmid_, window_low_, window_high_;
    RingDeviation deviation_;
};

}  // namespace bobriq
