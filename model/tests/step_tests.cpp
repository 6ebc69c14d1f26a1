// =============================================================================
// step_tests.cpp    Known-answer tests for the step figures of bobriq-measure
// =============================================================================

#include "measure.hpp"
#include "steps.hpp"
#include "wrdata.hpp"
#include "tool_checks.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

using namespace bobriq;
using namespace bobriq_tests;

namespace {

// ---- traces and files ----------------------------------------------------------

CycleErrors trace(int first, int last, const std::function<double(int)>& error)
{
    CycleErrors errors;
    for (int k = first; k <= last; ++k)
        errors[k] = error(k);
    return errors;
}

void write_errors(const std::string& path, const CycleErrors& errors)
{
    std::ofstream file(path);
    file << "# cycle error_ps\n";
    char line[64];
    for (const auto& [cycle, error] : errors) {
        std::snprintf(line, sizeof line, "%d %.6f\n", cycle, error);
        file << line;
    }
}

ToolRun run_tool(const std::vector<std::string>& args)
{
    return bobriq_tests::run_tool(args, "step");
}

// First-order return from -20 ps to 0 with a time constant of five cycles
// from cycle 12 on, flat at -3 ps before it.
constexpr int    step_cycle = 12;
constexpr double tau_cycles = 5.0;

double first_order(int k)
{
    return k < step_cycle ? -3.0 : -20.0 * std::exp(-(k - step_cycle) / tau_cycles);
}

// =============================================================================
// cases
// =============================================================================

void settle_first_order()
{
    // Peak 20 (1 - exp(-12)) ps, band a tenth of it. The error is below -band
    // last at cycle 23 (j = 11), so the entry lies between j = 11 and 12.
    const CycleErrors errors = trace(1, step_cycle + 60, first_order);
    const Settling result = settling(errors, step_cycle, 0.0, 0.1);
    const double peak = 20.0 * (1.0 - std::exp(-60.0 / tau_cycles));
    const double band = 0.1 * peak;
    const double from = -20.0 * std::exp(-11.0 / tau_cycles), to = -20.0 * std::exp(-12.0 / tau_cycles);
    check_near(result.start, -20.0, 1e-12, "start on the step's first edge");
    check_near(result.peak, peak, 1e-9, "peak from the start");
    check_near(result.band, band, 1e-9, "band a tenth of the peak");
    check_near(result.settle_cycles, 11.0 + (-band - from) / (to - from), 1e-9, "entry interpolated in the cycle");
}

void settle_overshoot_side()
{
    // In at cycle 12, out above the band at 14 and 15, in for good between 15
    // and 16.
    const CycleErrors errors = {{10, -10.0}, {11, -5.0}, {12, -0.5}, {13, 0.5}, {14, 1.5},
                                {15, 2.0},  {16, 0.0},  {17, 0.2},  {18, -0.1}};
    const Settling result = settling(errors, 10, 0.0, 0.1);
    check_near(result.peak, 12.0, 1e-12, "peak includes the overshoot");
    check_near(result.settle_cycles, 5.0 + (1.2 - 2.0) / (0.0 - 2.0), 1e-12, "entry from above, between 5 and 6");
}

void settle_never_left()
{
    const CycleErrors errors = {{1, 0.0}, {2, 0.05}, {3, -10.0}, {4, 0.0}, {5, 0.0}};
    const Settling result = settling(errors, 1, 0.0, 0.1);
    check_near(result.settle_cycles, 2.9, 1e-12, "entry after the last sample outside");
    const CycleErrors quiet = {{1, 0.0}, {2, 0.5}, {3, 1.0}, {4, 0.1}};
    check_near(settling(quiet, 1, 0.5, 0.6).settle_cycles, 0.0, 0.0, "inside the band from the first edge");
}

void settle_faults()
{
    const CycleErrors errors = trace(1, 40, [](int k) { return 0.5 * k; });
    check_throws([&] { settling(errors, 1, 0.0, 0.1); }, "outside the band", "still outside on the last cycle");
    check_throws([&] { settling(errors, 40, 0.0, 0.1); }, "no cycle after", "no cycle after the first edge");
    check_throws([&] { settling(trace(1, 5, [](int) { return 1.0; }), 1, 1.0, 0.1); }, "does not move",
                 "flat record");
    check_throws([&] { settling(errors, 1, 0.0, 1.5); }, "share", "share beyond 1");
}

void settled_blocks()
{
    // blocks 21..30 and 31..40 of 2 + 0.01 k: means 2.255 and 2.355
    const CycleErrors errors = trace(1, 40, [](int k) { return 2.0 + 0.01 * k; });
    const SettledValue value = settled_value(errors, 1, 10, 0.5);
    check_near(value.mean, 2.355, 1e-12, "mean of the last block");
    check_near(value.change, 0.1, 1e-12, "change between the blocks");
    check(value.settled, "settled within 0.5 ps");
    check(!settled_value(errors, 1, 10, 0.05).settled, "not settled within 0.05 ps");
    check_throws([&] { settled_value(errors, 22, 10, 0.5); }, "fewer than two blocks", "two blocks needed");
}

void twin_subtracted()
{
    const CycleErrors stepped = trace(1, 30, [](int k) { return 1.0 + 2.0 * k; });
    const CycleErrors twin = trace(1, 35, [](int k) { return 2.0 * k; });
    const CycleErrors response = subtract(stepped, twin);
    check(response.size() == 30, "every cycle of the stepped run");
    check_near(response.at(17), 1.0, 1e-12, "difference cycle by cycle");
    check_throws([&] { subtract(twin, stepped); }, "no cycle 31", "twin shorter than the run");
}

void correction_known()
{
    // Whole loop lags the fitted one by one cycle of a 4 ps a cycle ramp.
    const CycleErrors fitted = trace(1, 20, [](int k) { return k < 12 ? -2.0 : -22.0 + 4.0 * (k - 11); });
    const CycleErrors whole = trace(1, 21, [](int k) { return k < 12 ? 5.0 : 5.0 - 20.0 + 4.0 * (k - 12); });
    const Correction result = correction(whole, fitted, 12, 20.0);
    check(result.cycles == 9, "cycles both records hold");
    check_near(result.peak, 36.0, 1e-12, "fitted peak");
    check_near(result.worst_pct, 100.0 * 4.0 / 36.0, 1e-9, "worst difference, share of the peak");
    check(result.worst_cycle == 1, "first worst cycle kept");
    check_near(result.table.at(1).first, 0.0, 1e-12, "whole correction starts at 0");
    check_near(result.table.at(1).second, 4.0, 1e-12, "fitted correction one cycle ahead");
    check_throws([&] { correction(whole, trace(1, 14, [](int) { return 0.0; }), 12, 20.0); }, "fewer than 5",
                 "short fitted record");

    // The same whole response with its step on cycle 4, against the fitted
    // step on cycle 12: each side is taken from its own step.
    const CycleErrors early = trace(1, 13, [](int k) { return k < 4 ? 5.0 : 5.0 - 20.0 + 4.0 * (k - 4); });
    const Correction shifted = correction(early, fitted, 4, 12, 20.0);
    check(shifted.cycles == 9, "cycles both records hold from their steps");
    check_near(shifted.worst_pct, result.worst_pct, 1e-9, "same worst difference");
    check_near(shifted.table.at(9).first, result.table.at(9).first, 1e-12, "ninth cycle's whole correction");
    check_near(shifted.table.at(9).second, result.table.at(9).second, 1e-12, "ninth cycle's fitted correction");
}

void edges_paired()
{
    const Samples ref = {1e-9, 5e-9, 9e-9};
    const Samples div = {0.98e-9, 5.03e-9, 7.5e-9, 9.0e-9};
    const CycleErrors errors = pair_edges(ref, div, 4e-9);
    check(errors.size() == 3 && errors.begin()->first == 1, "one error a REF edge, from 1");
    check_near(errors.at(1), -20.0, 1e-6, "DIV early");
    check_near(errors.at(2), 30.0, 1e-6, "DIV late");
    check_near(errors.at(3), 0.0, 1e-6, "nearest of two DIV edges");
    check_throws([&] { pair_edges(ref, {1e-9, 5e-9}, 4e-9); }, "REF edge 3", "REF edge without DIV");
    check_throws([&] { pair_edges({1e-9, 2.5e-9}, {1.8e-9}, 4e-9); }, "two REF edges", "DIV edge taken twice");
}

void errors_file_faults()
{
    const std::string path = "step_case.txt";
    auto write = [&](const std::string& text) { std::ofstream(path) << text; };
    write("# cycle error_ps\n3 1.0\n\n4 2.0\n");
    const CycleErrors errors = read_cycle_errors(path);
    check(errors.size() == 2 && errors.at(4) == 2.0, "comments and blank lines passed over");
    write("1 1.0\n3 2.0\n");
    check_throws([&] { read_cycle_errors(path); }, "does not follow", "gap in the cycles");
    write("1 1.0\n2 2.0ps\n");
    check_throws([&] { read_cycle_errors(path); }, "not a number", "garbled error");
    write("1 1.0 7\n");
    check_throws([&] { read_cycle_errors(path); }, "expected", "extra column");
    write("# nothing\n");
    check_throws([&] { read_cycle_errors(path); }, "no cycle", "empty file");
    check_throws([&] { read_cycle_errors("no_such_errors.txt"); }, "cannot open", "missing file");
}

void cli_settle()
{
    write_errors("step_run.txt", trace(1, step_cycle + 60, first_order));
    ToolRun run = run_tool({"settle", "step_run.txt", "--from", "12", "--final", "0"});
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "final_ps"), 0.0, 0.0, "final as given");
    check_near(figure(run.out, "peak_ps"), 20.0, 1e-3, "peak");
    const double cycles = figure(run.out, "settle_cycles");
    const double band = 2.0 * (1.0 - std::exp(-60.0 / tau_cycles));
    const double from = first_order(step_cycle + 11), to = first_order(step_cycle + 12);
    check_near(cycles, 11.0 + (-band - from) / (to - from), 1e-3, "entry interpolated in the cycle");
    check_near(figure(run.out, "settle_ns"), 4.0 * cycles, 1e-3, "4 ns a cycle by default");

    // The same response on a twin that drifts, with the final value from the tail
    const auto drift = [](int k) { return -30.0 + 0.4 * k; };
    write_errors("step_twin.txt", trace(1, 80, drift));
    write_errors("step_drift.txt", trace(1, step_cycle + 60, [&](int k) { return first_order(k) + drift(k); }));
    run = run_tool({"settle", "step_drift.txt", "--from", "12", "--twin", "step_twin.txt", "--period", "2n"});
    check(run.status == 0, "exit 0 with a twin");
    check_near(figure(run.out, "final_ps"), 0.0, 1e-3, "final from the last ten cycles");
    check_near(figure(run.out, "settle_ns"), 2.0 * cycles, 0.01, "twin removed, 2 ns a cycle");

    // Final from the settled errors after the step less the twin's: a twin
    // settled at -3 ps and a run at N + 1 settled at 2 ps give 5 ps.
    write_errors("step_base.txt", trace(1, 80, [](int k) { return -3.0 + 0.01 * (k % 2); }));
    write_errors("step_next.txt", trace(1, 30, [](int) { return 2.0; }));
    write_errors("step_ratio.txt", trace(1, 72, [](int k) { return k < 12 ? -3.0 : 2.0 + 40.0 * std::exp(-(k - 12) / 8.0); }));
    run = run_tool({"settle", "step_ratio.txt", "--from", "12", "--twin", "step_base.txt", "--next", "step_next.txt",
                    "--response", "step_response.txt"});
    check(run.status == 0, "exit 0 with --next");
    check_near(figure(run.out, "final_ps"), 5.0 - 0.005, 1e-4, "next less twin");
    check_near(figure(run.out, "twin_settled_ps"), -2.995, 1e-4, "twin's last ten");
    check_near(figure(run.out, "peak_ps"), 40.0, 0.02, "peak");
    check(read_text("step_response.txt").find("\n12 45.0000\n") != std::string::npos, "response written");
    run = run_tool({"settle", "step_ratio.txt", "--from", "12", "--next", "step_next.txt"});
    check(run.status == 2, "--next without --twin refused");
    write_errors("step_moving.txt", trace(1, 30, [](int k) { return 0.1 * k; }));
    run = run_tool({"settle", "step_ratio.txt", "--from", "12", "--twin", "step_base.txt", "--next", "step_moving.txt"});
    check(run.status == 1 && run.err.find("step_moving.txt differ") != std::string::npos, "next must be settled");

    run = run_tool({"settle", "step_drift.txt", "--from", "12"});
    check(run.status == 1 && run.out.empty(), "a drifting tail gives no final value");
    check(run.err.find("no final value") != std::string::npos, "message says why");
    run = run_tool({"settle", "step_run.txt", "--from", "12", "--min-cycles", "80"});
    check(run.status == 1 && run.err.find("fewer than 80") != std::string::npos, "too few cycles after the step");
    run = run_tool({"settle", "step_run.txt", "--from", "12", "--final", "3p"});
    check(run.status == 2, "ps with a suffix refused");
    run = run_tool({"settle", "step_run.txt"});
    check(run.status == 2, "--from needed");
}

void cli_settled_and_correction()
{
    write_errors("step_flat.txt", trace(1, 50, [](int k) { return k % 2 ? -21.0 : -21.4; }));
    ToolRun run = run_tool({"settled", "step_flat.txt"});
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "settled_ps"), -21.2, 1e-9, "mean of the last ten");
    check_near(figure(run.out, "block_change_ps"), 0.0, 1e-9, "no change");
    write_errors("step_ramp.txt", trace(1, 50, [](int k) { return 0.1 * k; }));
    run = run_tool({"settled", "step_ramp.txt"});
    check(run.status == 1 && run.err.find("not settled") != std::string::npos, "a ramp is not settled");

    write_errors("step_whole.txt", trace(1, 21, [](int k) { return k < 12 ? 5.0 : 5.0 - 20.0 + 4.0 * (k - 12); }));
    write_errors("step_fitted.txt", trace(1, 20, [](int k) { return k < 12 ? -2.0 : -22.0 + 4.0 * (k - 11); }));
    run = run_tool({"correction", "step_whole.txt", "--fitted", "step_fitted.txt", "--from", "12", "--step", "20",
                    "--table", "step_table.txt"});
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "correction_err_pct"), 11.11, 0.005, "4 ps of 36");
    check_near(figure(run.out, "correction_worst_cycle"), 1, 0, "worst cycle");
    check(read_text("step_table.txt").find("1 0.000 4.000") != std::string::npos, "table written");

    // The same responses on a whole loop that drifts by -0.3 ps a cycle toward
    // its own static phase: the drift reads as a lag unless each side's twin
    // is taken off.
    auto drift = [](int k) { return -0.3 * k; };
    write_errors("step_whole_drift.txt",
                 trace(1, 21, [&](int k) { return drift(k) + (k < 12 ? 5.0 : 5.0 - 20.0 + 4.0 * (k - 12)); }));
    write_errors("step_whole_twin.txt", trace(1, 21, [&](int k) { return drift(k) + 5.0; }));
    write_errors("step_fitted_twin.txt", trace(1, 20, [](int) { return -2.0; }));
    run = run_tool({"correction", "step_whole_drift.txt", "--fitted", "step_fitted.txt", "--from", "12", "--step", "20"});
    check(run.status == 0 && figure(run.out, "correction_err_pct") > 15.0, "drift counts without the twins");
    run = run_tool({"correction", "step_whole_drift.txt", "--fitted", "step_fitted.txt", "--from", "12", "--step", "20",
                    "--twin", "step_whole_twin.txt", "--fitted-twin", "step_fitted_twin.txt"});
    check(run.status == 0, "exit 0 with twins");
    check_near(figure(run.out, "correction_err_pct"), 11.11, 0.005, "twins take the drift off");
    run = run_tool({"correction", "step_whole_drift.txt", "--fitted", "step_fitted.txt", "--from", "12", "--step", "20",
                    "--twin", "step_whole_twin.txt"});
    check(run.status == 2, "one twin alone refused");
}

void cli_errors()
{
    // REF at 1, 5 and 9 ns, DIV 20 ps early, on a 1 ps grid
    std::ofstream file("step_clocks.txt");
    file << " time  v(clk_ref)  v(clk_div)\n";
    auto clock = [](double t, double edge) {
        for (double start = edge; start < 12e-9; start += 4e-9) {
            if (t < start - 10e-12)
                return 0.0;
            if (t < start + 10e-12)
                return 0.7 * (t - start + 10e-12) / 20e-12;
            if (t < start + 2e-9)
                return 0.7;
        }
        return 0.0;
    };
    char row[96];
    for (int j = 0; j <= 11000; ++j) {
        const double t = j * 1e-12;
        std::snprintf(row, sizeof row, " %.12e  %.12e  %.12e\n", t, clock(t, 1e-9), clock(t, 0.98e-9));
        file << row;
    }
    file.close();
    ToolRun run = run_tool({"errors", "step_clocks.txt", "--ref", "v(clk_ref)", "--div", "v(clk_div)", "--level",
                            "0.35", "--period", "4n"});
    check(run.status == 0, "exit 0");
    check(run.out == "# cycle error_ps\n1 -20.0000\n2 -20.0000\n3 -20.0000\n", "three cycles, 20 ps early");
}

void cli_divide_miscounts()
{
    // 18 input edges to each output period but one of 17
    Samples in, out;
    double t = 1e-9;
    for (int period = 0; period < 5; ++period) {
        out.push_back(t);
        for (int k = 0; k < (period == 2 ? 17 : 18); ++k, t += 200e-12)
            in.push_back(t);
    }
    out.push_back(t);
    auto level = [](const Samples& edges, double at) {
        for (double edge : edges)
            if (at >= edge - 10e-12 && at < edge + 50e-12)
                return at < edge + 10e-12 ? 0.7 * (at - edge + 10e-12) / 20e-12 : 0.7;
        return 0.0;
    };
    std::ofstream file("step_divide.txt");
    file << " time  v(clk_i)  v(clk_div)\n";
    char row[96];
    for (int j = 0; j <= 20000; ++j) {
        const double at = j * 1e-12;
        std::snprintf(row, sizeof row, " %.12e  %.12e  %.12e\n", at, level(in, at), level(out, at));
        file << row;
    }
    file.close();
    ToolRun run = run_tool({"divide", "step_divide.txt", "--in", "v(clk_i)", "--out", "v(clk_div)", "--level", "0.35",
                            "--ratio", "18"});
    check(run.status == 0, "exit 0");
    check_near(figure(run.out, "out_periods"), 5, 0, "five periods");
    check_near(figure(run.out, "miscounts"), 1, 0, "one period of 17");
}

const std::map<std::string, std::function<void()>> cases = {
    {"settle_first_order",         settle_first_order},
    {"settle_overshoot_side",      settle_overshoot_side},
    {"settle_never_left",          settle_never_left},
    {"settle_faults",              settle_faults},
    {"settled_blocks",             settled_blocks},
    {"twin_subtracted",            twin_subtracted},
    {"correction_known",           correction_known},
    {"edges_paired",               edges_paired},
    {"errors_file_faults",         errors_file_faults},
    {"cli_settle",                 cli_settle},
    {"cli_settled_and_correction", cli_settled_and_correction},
    {"cli_errors",                 cli_errors},
    {"cli_divide_miscounts",       cli_divide_miscounts},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2 || !cases.count(argv[1])) {
        std::cerr << "usage: step_tests CASE\n";
        return 2;
    }
    try {
        cases.at(argv[1])();
    } catch (const std::exception& error) {
        std::cout << "FAIL: unexpected error: " << error.what() << '\n';
        ++failures;
    }
    std::cout << (failures ? "FAILED " : "PASSED ") << argv[1] << '\n';
    return failures ? 1 : 0;
}
