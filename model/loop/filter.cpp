// =============================================================================
// filter.cpp    Third-order loop filter, exact between edges
// =============================================================================

#include "filter.hpp"

namespace bobriq {

FilterValues filter_values(const Characterisation& c)
{
    return {c.c1_f, c.r2_ohm, c.c2_f, c.r3_ohm, c.c3_f};
}

void filter_system(const FilterValues& f, const FilterDrive& drive, Matrix<3>& a, Vector<3>& b)
{
    const double g2 = 1.0 / f.r2_ohm, g3 = 1.0 / f.r3_ohm;
    const double c[3] = {f.c1_f, f.c2_f, f.c3_f + drive.varactor_f};

    // ---- node equations --------------------------------------------------------
    a = Matrix<3>{};
    b = Vector<3>{};
    a[0][0] = -(g2 + g3) / c[0];
    a[0][1] = g2 / c[0];
    a[0][2] = g3 / c[0];
    a[1][0] = g2 / c[1];
    a[1][1] = -g2 / c[1];
    a[2][0] = g3 / c[2];
    a[2][2] = -g3 / c[2];
    b[0] = drive.current_a / c[0];

    // ---- preset switches -------------------------------------------------------
    // Each node relaxes toward the tap with its own time constant from the
    // preset transient. The nodes move together there, so R2 and R3 carry
    // little of the step.
    if (drive.preset) {
        for (int i = 0; i < 3; ++i) {
            a[i][i] -= 1.0 / drive.preset_tau_s[i];
            b[i] += drive.preset_v / drive.preset_tau_s[i];
        }
    }
}

FilterState filter_step(const FilterValues& f, const FilterState& v, const FilterDrive& drive, double dt)
{
    Matrix<3> a;
    Vector<3> b;
    filter_system(f, drive, a, b);

    // augmented with the constant input, so a singular a needs no inverse
    Matrix<4> m{};
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j)
            m[i][j] = a[i][j] * dt;
        m[i][3] = b[i] * dt;
    }
    Matrix<4> e = exponential<4>(m);
    Vector<4> z = {v[0], v[1], v[2], 1.0};
    Vector<4> out = e * z;
    return {out[0], out[1], out[2]};
}

double filter_charge(const FilterValues& f, const FilterState& v, double varactor_f)
{
    return f.c1_f * v[0] + f.c2_f * v[1] + (f.c3_f + varactor_f) * v[2];
}

}  // namespace bobriq
