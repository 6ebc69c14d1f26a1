// =============================================================================
// cli.hpp    bobriq-measure command line
// =============================================================================

#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace bobriq {

int run_measure(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace bobriq
