// =============================================================================
// curve.cpp    Monotone cubic and piecewise linear tables
// =============================================================================

#include "curve.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace bobriq {

// ---- monotone cubic ----------------------------------------------------------

MonotoneCurve::MonotoneCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    const size_t n = x_.size();
    if (n < 2 || y_.size() != n)
        throw std::invalid_argument("curve needs two or more points");

    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);

    // three-point slopes, then limited so that no segment overshoots
    m_.assign(n, 0.0);
    m_[0] = secant[0];
    m_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i) {
        double h0 = x_[i] - x_[i - 1], h1 = x_[i + 1] - x_[i];
        m_[i] = (h1 * secant[i - 1] + h0 * secant[i]) / (h0 + h1);
    }
    if (n > 2) {
        double h0 = x_[1] - x_[0], h1 = x_[2] - x_[1];
        m_[0] = ((2 * h0 + h1) * secant[0] - h0 * secant[1]) / (h0 + h1);
        h0 = x_[n - 1] - x_[n - 2];
        h1 = x_[n - 2] - x_[n - 3];
        m_[n - 1] = ((2 * h0 + h1) * secant[n - 2] - h0 * secant[n - 3]) / (h0 + h1);
        if (m_[0] * secant[0] <= 0.0)
            m_[0] = 0.0;
        if (m_[n - 1] * secant[n - 2] <= 0.0)
            m_[n - 1] = 0.0;
    }
    for (size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0.0) {
            m_[i] = m_[i + 1] = 0.0;
            continue;
        }
        double a = m_[i] / secant[i], b = m_[i + 1] / secant[i];
        if (a < 0.0)
            m_[i] = 0.0, a = 0.0;
        if (b < 0.0)
            m_[i + 1] = 0.0, b = 0.0;
        double r = a * a + b * b;
        if (r > 9.0) {
            double t = 3.0 / std::sqrt(r);
            m_[i] = t * a * secant[i];
            m_[i + 1] = t * b * secant[i];
        }
    }
}

size_t MonotoneCurve::segment(double x) const
{
    auto upper = std::upper_bound(x_.begin(), x_.end(), x);
    size_t i = upper == x_.begin() ? 0 : static_cast<size_t>(upper - x_.begin()) - 1;
    return std::min(i, x_.size() - 2);
}

double MonotoneCurve::value(double x) const
{
    if (x <= x_.front())
        return y_.front() + m_.front() * (x - x_.front());
    if (x >= x_.back())
        return y_.back() + m_.back() * (x - x_.back());
    size_t i = segment(x);
    double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * h * m_[i] + (-2 * t3 + 3 * t2) * y_[i + 1] +
           (t3 - t2) * h * m_[i + 1];
}

double MonotoneCurve::slope(double x) const
{
    if (x <= x_.front())
        return m_.front();
    if (x >= x_.back())
        return m_.back();
    size_t i = segment(x);
    double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h;
    double t2 = t * t;
    return (6 * t2 - 6 * t) * y_[i] / h + (3 * t2 - 4 * t + 1) * m_[i] + (-6 * t2 + 6 * t) * y_[i + 1] / h +
           (3 * t2 - 2 * t) * m_[i + 1];
}

double MonotoneCurve::inverse(double y) const
{
    if (y <= y_.front())
        return m_.front() > 0.0 ? x_.front() + (y - y_.front()) / m_.front() : x_.front();
    if (y >= y_.back())
        return m_.back() > 0.0 ? x_.back() + (y - y_.back()) / m_.back() : x_.back();
    size_t i = static_cast<size_t>(std::upper_bound(y_.begin(), y_.end(), y) - y_.begin()) - 1;
    double low = x_[i], high = x_[i + 1];
    for (int step = 0; step < 200 && high - low > 1e-15; ++step) {
        double middle = 0.5 * (low + high);
        (value(middle) < y ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// ---- piecewise linear --------------------------------------------------------

TableCurve::TableCurve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    if (x_.empty() || y_.size() != x_.size())
        throw std::invalid_argument("table needs one or more points");
}

double TableCurve::value(double x) const
{
    if (x <= x_.front())
        return y_.front();
    if (x >= x_.back())
        return y_.back();
    size_t i = static_cast<size_t>(std::upper_bound(x_.begin(), x_.end(), x) - x_.begin()) - 1;
    double t = (x - x_[i]) / (x_[i + 1] - x_[i]);
    return y_[i] + t * (y_[i + 1] - y_[i]);
}

}  // namespace bobriq
