// =============================================================================
// divider.hpp    Modulus divider marks in ring phase
// =============================================================================

#pragma once

#include <array>

namespace bobriq {

enum class DividerOutput { div, tap };

struct DividerMark {
    double        phase;    // ring cycles
    DividerOutput output;
    bool          level;
};

// clk_div is high for the first half of each cycle of N ring cycles. clk_tap
// rises twice a cycle, at its start and half-way, which is fvco/8 at N = 16.
// At other ratios the real third cell runs unevenly, and the logic counts it
// only at N = 16.
class Divider {
public:
    void start(double phase, int ratio);
    const DividerMark& next() const { return marks_[index_]; }
    void pass(int ratio);     // ratio loaded at the next cycle start
    int  ratio() const { return ratio_; }

private:
    std::array<DividerMark, 6> marks_{};
    int index_ = 0;
    int ratio_ = 16;
    double start_ = 0.0;
};

inline void Divider::start(double phase, int ratio)
{
    start_ = phase;
    ratio_ = ratio;
    const double n = ratio;
    marks_ = {{{phase, DividerOutput::div, true},
               {phase, DividerOutput::tap, true},
               {phase + n / 4, DividerOutput::tap, false},
               {phase + n / 2, DividerOutput::div, false},
               {phase + n / 2, DividerOutput::tap, true},
               {phase + 3 * n / 4, DividerOutput::tap, false}}};
    index_ = 0;
}

inline void Divider::pass(int ratio)
{
    if (++index_ == static_cast<int>(marks_.size()))
        start(start_ + ratio_, ratio);
}

}  // namespace bobriq
