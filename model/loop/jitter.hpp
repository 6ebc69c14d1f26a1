// =============================================================================
// jitter.hpp    bobriq-model jitter: lock point and jitter estimate
// =============================================================================

#pragma once

#include "characterisation.hpp"

#include <string>
#include <vector>

namespace bobriq {

// jitter CHAR --lock                    lock point at N = 20
// jitter CHAR NOISE [--table FILE]      jitter estimate by source
int jitter_main(const Characterisation& c, const std::vector<std::string>& args);

}  // namespace bobriq
