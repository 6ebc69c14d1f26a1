// =============================================================================
// main.cpp    bobriq-measure entry point
// =============================================================================

#include "cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    return bobriq::run_measure(args, std::cout, std::cerr);
}
