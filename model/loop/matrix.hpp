// =============================================================================
// matrix.hpp    Small fixed matrices and the matrix exponential
// =============================================================================

#pragma once

#include <array>
#include <cmath>
#include <cstddef>

namespace bobriq {

template <std::size_t n> using Vector = std::array<double, n>;
template <std::size_t n> using Matrix = std::array<std::array<double, n>, n>;

template <std::size_t n> Matrix<n> identity()
{
    Matrix<n> result{};
    for (std::size_t i = 0; i < n; ++i)
        result[i][i] = 1.0;
    return result;
}

template <std::size_t n> Matrix<n> operator*(const Matrix<n>& a, const Matrix<n>& b)
{
    Matrix<n> result{};
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t k = 0; k < n; ++k) {
            if (a[i][k] == 0.0)
                continue;
            for (std::size_t j = 0; j < n; ++j)
                result[i][j] += a[i][k] * b[k][j];
        }
    return result;
}

template <std::size_t n> Vector<n> operator*(const Matrix<n>& a, const Vector<n>& x)
{
    Vector<n> result{};
    for (std::size_t i = 0; i < n; ++i)
        for (std::size_t j = 0; j < n; ++j)
            result[i] += a[i][j] * x[j];
    return result;
}

// Scaling and squaring with a Taylor series. The scaled norm is held under
// 1/4, where 16 terms leave an error far below double precision.
template <std::size_t n> Matrix<n> exponential(Matrix<n> a)
{
    double norm = 0.0;
    for (std::size_t j = 0; j < n; ++j) {
        double column = 0.0;
        for (std::size_t i = 0; i < n; ++i)
            column += std::fabs(a[i][j]);
        norm = std::fmax(norm, column);
    }
    int squarings = 0;
    while (norm > 0.25 && squarings < 60) {
        norm *= 0.5;
        ++squarings;
    }
    double scale = std::ldexp(1.0, -squarings);
    for (auto& row : a)
        for (auto& x : row)
            x *= scale;

    Matrix<n> result = identity<n>(), term = identity<n>();
    for (int k = 1; k <= 16; ++k) {
        term = term * a;
        for (std::size_t i = 0; i < n; ++i)
            for (std::size_t j = 0; j < n; ++j) {
                term[i][j] /= k;
                result[i][j] += term[i][j];
            }
    }
    for (int s = 0; s < squarings; ++s)
        result = result * result;
    return result;
}

}  // namespace bobriq
