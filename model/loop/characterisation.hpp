// =============================================================================
// characterisation.hpp    Block characterisation read by the loop model
// =============================================================================

#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace bobriq {

struct RingPoint {
    double vctrl_v;
    double f_hz;
    double load_f;    // the ring's load on vctrl
};

struct PumpPoint {
    double vctrl_v;
    double iup_a;
    double idn_a;
};

// Charge per pulse pair about zero phase, offset_c + gain_a * phase, fitted
// within span_s of zero at one trim and vctrl
struct PfdLine {
    int    trim;
    double vctrl_v;
    double offset_c;
    double gain_a;
    double span_s;
};

struct PfdPoint {
    int    trim;
    double vctrl_v;
    double phase_s;
    double charge_c;
};

struct Characterisation {
    std::string corner;
    double vdd_v   = 0.0;
    double fref_hz = 0.0;

    // ---- filter at the corner ------------------------------------------------
    double c1_f   = 0.0;
    double r2_ohm = 0.0;
    double c2_f   = 0.0;
    double r3_ohm = 0.0;
    double c3_f   = 0.0;

    // ---- tables --------------------------------------------------------------
    std::map<int, std::vector<RingPoint>>  ring;    // by band, vctrl ascending
    std::array<std::vector<PumpPoint>, 16> pump;    // by trim, vctrl ascending
    std::vector<PfdLine>                   pfd;
    std::vector<PfdPoint>                  pfd_points;    // the measured transfers, for the record

    // ---- delays --------------------------------------------------------------
    double pfd_reset_s = 0.0;
    double div_delay_s = 0.0;
    double tap_delay_s = 0.0;

    // ---- preset, per node: C1, C2 and vctrl ------------------------------------
    std::array<double, 3> preset_tau_s{};
};

Characterisation read_characterisation(const std::string& path);

}  // namespace bobriq
