// =============================================================================
// logic_bench.hpp    Self-checking cases of the logic around the loop
// =============================================================================

#pragma once

#include "characterisation.hpp"

#include <iosfwd>

namespace bobriq {

struct LogicBenchResult {
    int failures;   // failed checks
    int cases;      // cases run
};

LogicBenchResult run_logic_bench(const Characterisation& c, std::ostream& out);

}  // namespace bobriq
