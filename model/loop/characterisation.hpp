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

struct PfdPoint {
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
    std::vector<PfdPoint>                  pfd;     // phase ascending

    // ---- delays --------------------------------------------------------------
    double pfd_reset_s = 0.0;
    double div_delay_s = 0.0;
    double tap_delay_s = 0.0;

    // ---- optional records ----------------------------------------------------
    double preset_tau_s = 4e-9;   // preset switch time constant
};

Characterisation read_characterisation(const std::string& path);

}  // namespace bobriq
