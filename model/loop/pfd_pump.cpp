// =============================================================================
// pfd_pump.cpp    Phase-frequency detector and charge pump
// =============================================================================

#include "pfd_pump.hpp"

#include <algorithm>
#include <cstdlib>
#include <stdexcept>

namespace bobriq {

// ---- pump --------------------------------------------------------------------

Pump::Pump(const Characterisation& c) : vdd_(c.vdd_v), v_first_(0.0), v_last_(c.vdd_v)
{
    for (int trim = 0; trim < 16; ++trim) {
        v_first_ = std::max(v_first_, c.pump[trim].front().vctrl_v);
        v_last_ = std::min(v_last_, c.pump[trim].back().vctrl_v);
        std::vector<double> v, up, down;
        for (const auto& point : c.pump[trim]) {
            v.push_back(point.vctrl_v);
            up.push_back(point.iup_a);
            down.push_back(point.idn_a);
        }
        up_[trim] = TableCurve(v, up);
        down_[trim] = TableCurve(v, down);
    }
}

double Pump::up(int trim, double v) const
{
    double current = up_[trim].value(v);
    if (v > v_last_)
        current *= std::clamp((vdd_ - v) / (vdd_ - v_last_), 0.0, 1.0);
    return current;
}

double Pump::down(int trim, double v) const
{
    double current = down_[trim].value(v);
    if (v < v_first_)
        current *= std::clamp(v / v_first_, 0.0, 1.0);
    return current;
}

// ---- phase-frequency detector ------------------------------------------------

void Pfd::ref_edge(double t)
{
    if (up_)
        return;
    up_ = true;
    ref_at_ = t;
    arm(t);
}

void Pfd::div_edge(double t)
{
    if (down_)
        return;
    down_ = true;
    div_at_ = t;
    arm(t);
}

void Pfd::arm(double t)
{
    if (up_ && down_) {
        reset_at_ = t + reset_s_;
        last_error_s_ = div_at_ - ref_at_;
    }
}

void Pfd::clear()
{
    up_ = down_ = false;
    reset_at_ = std::numeric_limits<double>::infinity();
}

double pair_charge(double t_ref, double t_div, double reset_s, double iup_a, double idn_a)
{
    double off = std::max(t_ref, t_div) + reset_s;
    return iup_a * (off - t_ref) - idn_a * (off - t_div);
}

// ---- measured transfer ---------------------------------------------------------

PfdTransfer::PfdTransfer(const Characterisation& c, const Pump& pump) : lines_(c.pfd), pump_(pump)
{
    if (lines_.empty())
        throw std::invalid_argument("no PFD and pump transfer");
    std::sort(lines_.begin(), lines_.end(), [](const PfdLine& a, const PfdLine& b) {
        return a.trim != b.trim ? a.trim < b.trim : a.vctrl_v < b.vctrl_v;
    });
}

PfdLine PfdTransfer::at(int trim, double v) const
{
    int nearest = lines_.front().trim;
    for (const auto& line : lines_)
        if (std::abs(line.trim - trim) < std::abs(nearest - trim))
            nearest = line.trim;

    std::vector<const PfdLine*> same;
    for (const auto& line : lines_)
        if (line.trim == nearest)
            same.push_back(&line);
    PfdLine result = *same.front();
    if (v >= same.back()->vctrl_v) {
        result = *same.back();
    } else if (v > same.front()->vctrl_v) {
        size_t i = 1;
        while (same[i]->vctrl_v < v)
            ++i;
        const PfdLine& a = *same[i - 1];
        const PfdLine& b = *same[i];
        const double w = (v - a.vctrl_v) / (b.vctrl_v - a.vctrl_v);
        result.offset_c = a.offset_c + w * (b.offset_c - a.offset_c);
        result.gain_a = a.gain_a + w * (b.gain_a - a.gain_a);
        result.span_s = std::min(a.span_s, b.span_s);
    }

    const double scale = pump_.icp(trim, v) / pump_.icp(nearest, v);
    result.trim = trim;
    result.vctrl_v = v;
    result.offset_c *= scale;
    result.gain_a *= scale;
    return result;
}

double PfdTransfer::correction(int trim, double v, double phase_s, double reset_s) const
{
    const PfdLine line = at(trim, v);
    const double phase = std::clamp(phase_s, -line.span_s, line.span_s);
    const double timed = pair_charge(0.0, phase, reset_s, pump_.up(trim, v), pump_.down(trim, v));
    return line.offset_c + line.gain_a * phase - timed;
}

}  // namespace bobriq
