// =============================================================================
// mismatch.hpp    Seeded threshold mismatch for a netlist
// =============================================================================

#pragma once

#include <cstdint>
#include <random>
#include <set>
#include <string>
#include <vector>

namespace bobriq {

// ---- normal draws ------------------------------------------------------------

// Box-Muller on std::mt19937_64, whose sequence the standard fixes, so that a
// seed gives the same draws with every library.
class NormalSource {
public:
    explicit NormalSource(std::uint64_t seed) : engine_(seed) {}
    double next();

private:
    double uniform();

    std::mt19937_64 engine_;
    bool held_ = false;
    double spare_ = 0.0;
};

// ---- netlist -----------------------------------------------------------------

struct MismatchDraw {
    std::string cell;
    std::string device;
    double nfin = 0.0;
    double delvtrand = 0.0;
};

struct MismatchResult {
    std::string netlist;
    std::vector<MismatchDraw> draws;
};

// Every BSIM-CMG instance (a line starting with N) inside one of the named
// subcircuits gets delvtrand = sigma / sqrt(nfin) times its own normal draw,
// in file order. Lines outside those subcircuits are copied unchanged.
MismatchResult apply_mismatch(const std::string& netlist, const std::set<std::string>& cells, std::uint64_t seed,
                              double sigma);

}  // namespace bobriq
