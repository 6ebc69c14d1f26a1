// =============================================================================
// pfd_pump.hpp    Phase-frequency detector and charge pump
// =============================================================================

#pragma once

#include "characterisation.hpp"
#include "curve.hpp"

#include <array>
#include <limits>

namespace bobriq {

// Beyond the table each current falls linearly to zero at the rail that it
// drives toward, so a loop that cannot lock leaves vctrl between the rails.
class Pump {
public:
    explicit Pump(const Characterisation& c);

    double up(int trim, double v) const;
    double down(int trim, double v) const;
    double icp(int trim, double v) const { return 0.5 * (up(trim, v) + down(trim, v)); }

private:
    std::array<TableCurve, 16> up_, down_;
    double vdd_, v_first_, v_last_;
};

// UP is set by REF, DN by DIV, and both clear one reset delay after the
// second of the pair.
class Pfd {
public:
    explicit Pfd(double reset_s) : reset_s_(reset_s) {}

    void ref_edge(double t);
    void div_edge(double t);
    void clear();

    bool   up() const { return up_; }
    bool   down() const { return down_; }
    double reset_time() const { return reset_at_; }
    double last_error_s() const { return last_error_s_; }

private:
    void arm(double t);

    double reset_s_;
    bool   up_ = false, down_ = false;
    double ref_at_ = 0.0, div_at_ = 0.0;
    double reset_at_ = std::numeric_limits<double>::infinity();
    double last_error_s_ = 0.0;
};

// Net pump charge of one REF and DIV edge pair.
double pair_charge(double t_ref, double t_div, double reset_s, double iup_a, double idn_a);

// The measured charge per pair about zero phase at a trim and vctrl. The lines
// of the nearest measured trim (the lower on a tie) are interpolated in vctrl
// and held beyond the end ones. From another trim the offset and the gain are
// scaled by the pump's current against the measured trim's, which keeps the
// line's zero, a time, as measured.
class PfdTransfer {
public:
    PfdTransfer(const Characterisation& c, const Pump& pump);

    PfdLine at(int trim, double v) const;

    // Charge that, added when a pair at phase_s (DIV - REF) resets, gives the
    // line in place of the pair's timed charge. Beyond the line's span the
    // phase is held at the span, so a wide pair keeps the timed slope.
    double correction(int trim, double v, double phase_s, double reset_s) const;

private:
    std::vector<PfdLine> lines_;    // by trim, then vctrl
    const Pump&          pump_;
};

}  // namespace bobriq
