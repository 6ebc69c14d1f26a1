// =============================================================================
// tool_checks.hpp    Checks and bobriq-measure runs shared by the tests
// =============================================================================
// Included by measure_tests.cpp and step_tests.cpp, each a program of its own,
// so the inline definitions here are one per program.

#pragma once

#include "wrdata.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

namespace bobriq_tests {

// ---- checks ------------------------------------------------------------------

inline int failures = 0;

inline void check(bool condition, const std::string& what)
{
    std::cout << (condition ? "ok    " : "FAIL  ") << what << '\n';
    if (!condition)
        ++failures;
}

inline void check_near(double value, double expected, double tolerance, const std::string& what)
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    std::cout << (ok ? "ok    " : "FAIL  ") << what << ": " << value << " (expected " << expected << " +- "
              << tolerance << ")\n";
    if (!ok)
        ++failures;
}

inline void check_throws(const std::function<void()>& action, const std::string& fragment, const std::string& what)
{
    try {
        action();
    } catch (const bobriq::MeasureError& error) {
        const bool ok = std::string(error.what()).find(fragment) != std::string::npos;
        std::cout << (ok ? "ok    " : "FAIL  ") << what << ": " << error.what() << '\n';
        if (!ok)
            ++failures;
        return;
    }
    std::cout << "FAIL  " << what << ": no error raised\n";
    ++failures;
}

// ---- running the tool --------------------------------------------------------

struct ToolRun {
    int status = -1;
    std::string out;
    std::string err;
};

inline std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// bobriq-measure with args, its output kept in STEM_stdout.txt and
// STEM_stderr.txt, so that each test program has files of its own.
inline ToolRun run_tool(const std::vector<std::string>& args, const std::string& stem)
{
    std::string command = "'" MEASURE_TOOL "'";
    for (const auto& arg : args)
        command += " '" + arg + "'";
    command += " >" + stem + "_stdout.txt 2>" + stem + "_stderr.txt";
    std::cout << "run   " << command << '\n';

    ToolRun run;
    const int status = std::system(command.c_str());
    run.status = (status != -1 && WIFEXITED(status)) ? WEXITSTATUS(status) : -1;
    run.out = read_text(stem + "_stdout.txt");
    run.err = read_text(stem + "_stderr.txt");
    std::cout << run.out << run.err;
    return run;
}

// The number of a "name = number" line of the tool's output
inline double figure(const std::string& out, const std::string& name)
{
    std::istringstream lines(out);
    std::string line;
    const std::string prefix = name + " = ";
    while (std::getline(lines, line))
        if (line.compare(0, prefix.size(), prefix) == 0)
            return std::stod(line.substr(prefix.size()));
    check(false, "figure " + name + " printed");
    return std::nan("");
}

}  // namespace bobriq_tests
