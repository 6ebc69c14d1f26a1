// =============================================================================
// steps.cpp    Step responses from DIV-REF errors cycle by cycle
// =============================================================================

#include "steps.hpp"

#include "wrdata.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <vector>

namespace bobriq {

namespace {

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

double error_at(const CycleErrors& errors, int cycle, const char* what)
{
    const auto found = errors.find(cycle);
    if (found == errors.end())
        fail(std::string(what) + " has no cycle " + std::to_string(cycle));
    return found->second;
}

}  // namespace

// =============================================================================
// traces
// =============================================================================

CycleErrors pair_edges(const Samples& ref_edges, const Samples& div_edges, double period)
{
    if (ref_edges.empty())
        fail("no REF edge");
    CycleErrors errors;
    std::vector<int> taken(div_edges.size(), 0);
    for (size_t k = 0; k < ref_edges.size(); ++k) {
        const double ref = ref_edges[k];
        size_t best = div_edges.size();
        for (size_t j = 0; j < div_edges.size(); ++j)
            if (std::fabs(div_edges[j] - ref) < 0.5 * period &&
                (best == div_edges.size() || std::fabs(div_edges[j] - ref) < std::fabs(div_edges[best] - ref)))
                best = j;
        if (best == div_edges.size())
            fail("REF edge " + std::to_string(k + 1) + " at " + number(ref * 1e9) +
                 " ns has no DIV edge within half a period");
        if (taken[best]++)
            fail("the DIV edge at " + number(div_edges[best] * 1e9) + " ns is the nearest to two REF edges");
        errors[static_cast<int>(k) + 1] = (div_edges[best] - ref) * 1e12;
    }
    return errors;
}

CycleErrors read_cycle_errors(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        fail(path + ": cannot open file");
    CycleErrors errors;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first[0] == '#')
            continue;
        const std::string where = path + ":" + std::to_string(number_of_line);
        std::string second, extra;
        if (!(words >> second) || (words >> extra))
            fail(where + ": expected 'cycle error_ps', got '" + line + "'");
        char* end = nullptr;
        errno = 0;
        const long cycle = std::strtol(first.c_str(), &end, 10);
        if (*end || errno == ERANGE)
            fail(where + ": cycle is not a whole number: '" + first + "'");
        errno = 0;
        const double value = std::strtod(second.c_str(), &end);
        if (*end || errno == ERANGE || !std::isfinite(value))
            fail(where + ": error is not a number: '" + second + "'");
        if (!errors.empty() && cycle != errors.rbegin()->first + 1)
            fail(where + ": cycle " + std::to_string(cycle) + " does not follow cycle " +
                 std::to_string(errors.rbegin()->first));
        errors[static_cast<int>(cycle)] = value;
    }
    if (errors.empty())
        fail(path + ": no cycle");
    return errors;
}

CycleErrors subtract(const CycleErrors& a, const CycleErrors& b)
{
    CycleErrors difference;
    for (const auto& [cycle, value] : a)
        difference[cycle] = value - error_at(b, cycle, "the twin");
    return difference;
}

// =============================================================================
// settled value
// =============================================================================

SettledValue settled_value(const CycleErrors& errors, int first, int block, double tolerance)
{
    if (block < 1)
        fail("a block needs at least one cycle");
    const int last = errors.rbegin()->first;
    if (last - 2 * block + 1 < first)
        fail("fewer than two blocks of " + std::to_string(block) + " cycles from cycle " + std::to_string(first));
    double later = 0.0, earlier = 0.0;
    for (int j = 0; j < block; ++j) {
        later += error_at(errors, last - j, "the record") / block;
        earlier += error_at(errors, last - block - j, "the record") / block;
    }
    SettledValue value;
    value.mean = later;
    value.change = later - earlier;
    value.settled = std::fabs(value.change) < tolerance;
    return value;
}

// =============================================================================
// settling
// =============================================================================

Settling settling(const CycleErrors& errors, int first, double final_value, double share)
{
    if (!(share > 0.0 && share < 1.0))
        fail("the band's share of the peak must lie between 0 and 1");
    const int last = errors.rbegin()->first;
    if (last <= first)
        fail("no cycle after the step's first edge " + std::to_string(first));

    Settling result;
    result.start = error_at(errors, first, "the record");
    result.final_value = final_value;
    for (int k = first; k <= last; ++k)
        result.peak = std::max(result.peak, std::fabs(error_at(errors, k, "the record") - result.start));
    if (!(result.peak > 0.0))
        fail("the error does not move after the step");
    result.band = share * result.peak;

    int outside = first - 1;
    for (int k = first; k <= last; ++k)
        if (std::fabs(errors.at(k) - final_value) > result.band)
            outside = k;
    if (outside == last)
        fail("the error is " + number(errors.at(last) - final_value) + " ps from its final value on the last cycle " +
             std::to_string(last) + ", outside the band of " + number(result.band) + " ps");
    if (outside < first)
        return result;

    // Entry into the band on the side that the error comes from
    const double from = errors.at(outside) - final_value;
    const double to = errors.at(outside + 1) - final_value;
    const double edge = from > 0.0 ? result.band : -result.band;
    result.settle_cycles = outside - first + (edge - from) / (to - from);
    return result;
}

// =============================================================================
// correction
// =============================================================================

Correction correction(const CycleErrors& whole, const CycleErrors& fitted, int first, double step_ps)
{
    return correction(whole, fitted, first, first, step_ps);
}

Correction correction(const CycleErrors& whole, const CycleErrors& fitted, int first, int fitted_first,
                      double step_ps)
{
    const double whole_before = error_at(whole, first - 1, "the whole loop's record");
    const double fitted_before = error_at(fitted, fitted_first - 1, "the fitted loop's record");
    const int shift = fitted_first - first;
    Correction result;
    double worst = -1.0;
    for (const auto& [cycle, value] : whole) {
        if (cycle < first || !fitted.count(cycle + shift))
            continue;
        const double c_whole = value - whole_before + step_ps;
        const double c_fitted = fitted.at(cycle + shift) - fitted_before + step_ps;
        const int index = cycle - first + 1;
        result.table[index] = {c_whole, c_fitted};
        result.peak = std::max(result.peak, std::fabs(c_fitted));
        if (std::fabs(c_whole - c_fitted) > worst) {
            worst = std::fabs(c_whole - c_fitted);
            result.worst_cycle = index;
        }
        ++result.cycles;
    }
    if (result.cycles < 5)
        fail("the records share " + std::to_string(result.cycles) + " cycles after the step, fewer than 5");
    if (!(result.peak > 0.0))
        fail("the fitted loop's correction is zero");
    result.worst_pct = 100.0 * worst / result.peak;
    return result;
}

}  // namespace bobriq
