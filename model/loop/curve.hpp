// =============================================================================
// curve.hpp    Monotone cubic and piecewise linear tables
// =============================================================================

#pragma once

#include <cstddef>
#include <vector>

namespace bobriq {

// Fritsch-Carlson cubic through the points, straight beyond the ends at the
// end slope.
class MonotoneCurve {
public:
    MonotoneCurve() = default;
    MonotoneCurve(std::vector<double> x, std::vector<double> y);

    double value(double x) const;
    double slope(double x) const;
    double inverse(double y) const;   // needs y rising with x
    double x_first() const { return x_.front(); }
    double x_last() const { return x_.back(); }

private:
    std::size_t segment(double x) const;

    std::vector<double> x_, y_, m_;
};

// Linear between points, the end value held beyond them.
class TableCurve {
public:
    TableCurve() = default;
    TableCurve(std::vector<double> x, std::vector<double> y);

    double value(double x) const;

private:
    std::vector<double> x_, y_;
};

}  // namespace bobriq
