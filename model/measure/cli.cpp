// =============================================================================
// cli.cpp    bobriq-measure command line
// =============================================================================

#include "cli.hpp"

#include "measure.hpp"
#include "wrdata.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

namespace bobriq {

namespace {

const char* const usage_text =
    "usage: bobriq-measure COMMAND FILE OPTIONS\n"
    "  freq   FILE --signal NAME --level V [--skip K]\n"
    "  divide FILE --in NAME --out NAME --level V --ratio N [--skip K]\n"
    "  lock   FILE --ref NAME --div NAME --level V --period T --cycles M\n"
    "  spur   FILE --signal NAME --level V --fref F --cycles M\n"
    "  power  FILE --current NAME --vdd V --period T --cycles M\n"
    "  edges  FILE --signal NAME --level V\n";

struct UsageError {
    std::string message;
};

// ---- option table ------------------------------------------------------------

struct Command {
    std::set<std::string> required;
    std::set<std::string> optional;
};

const std::map<std::string, Command> commands = {
    {"freq",   {{"signal", "level"}, {"skip"}}},
    {"divide", {{"in", "out", "level", "ratio"}, {"skip"}}},
    {"lock",   {{"ref", "div", "level", "period", "cycles"}, {}}},
    {"spur",   {{"signal", "level", "fref", "cycles"}, {}}},
    {"power",  {{"current", "vdd", "period", "cycles"}, {}}},
    {"edges",  {{"signal", "level"}, {}}},
};

// SPICE scale suffixes, so that 400p or 250meg can be passed as in a deck.
// Returns 0 for anything else.
double spice_scale(const char* suffix)
{
    static const std::map<std::string, double> scales = {
        {"", 1.0},     {"t", 1e12}, {"g", 1e9},  {"meg", 1e6}, {"k", 1e3},
        {"m", 1e-3},   {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15},
    };
    std::string text(suffix);
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    const auto found = scales.find(text);
    return found == scales.end() ? 0.0 : found->second;
}

class Options {
public:
    Options(const Command& command, const std::vector<std::string>& args)
    {
        for (size_t i = 2; i < args.size(); i += 2) {
            const std::string& flag = args[i];
            if (flag.size() < 3 || flag.compare(0, 2, "--") != 0)
                throw UsageError{"expected an option, got '" + flag + "'"};
            const std::string name = flag.substr(2);
            if (!command.required.count(name) && !command.optional.count(name))
                throw UsageError{"unknown option '" + flag + "' for " + args[0]};
            if (i + 1 >= args.size())
                throw UsageError{"option '" + flag + "' has no value"};
            if (values_.count(name))
                throw UsageError{"option '" + flag + "' given twice"};
            values_[name] = args[i + 1];
        }
        for (const auto& name : command.required)
            if (!values_.count(name))
                throw UsageError{"missing option --" + name + " for " + args[0]};
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    const std::string& text(const std::string& name) const { return values_.at(name); }

    double real(const std::string& name) const
    {
        const std::string& field = values_.at(name);
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(field.c_str(), &end);
        const double scale = spice_scale(end);
        if (field.empty() || end == field.c_str() || scale == 0.0 || errno == ERANGE || !std::isfinite(value))
            throw UsageError{"--" + name + " needs a number, got '" + field + "'"};
        return value * scale;
    }

    double positive(const std::string& name) const
    {
        const double value = real(name);
        if (!(value > 0.0))
            throw UsageError{"--" + name + " must be positive, got '" + text(name) + "'"};
        return value;
    }

    int count(const std::string& name, int least, int fallback = 0) const
    {
        if (!has(name))
            return fallback;
        const std::string& field = values_.at(name);
        char* end = nullptr;
        errno = 0;
        const long value = std::strtol(field.c_str(), &end, 10);
        if (field.empty() || *end != '\0' || errno == ERANGE || value < least || value > 100000000L)
            throw UsageError{"--" + name + " needs a whole number of at least " + std::to_string(least) +
                             ", got '" + field + "'"};
        return static_cast<int>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

// ---- output ------------------------------------------------------------------

void print(std::ostream& out, const char* name, const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    out << name << " = " << text << '\n';
}

// ---- commands ----------------------------------------------------------------

void run_command(const std::string& command, const Waveform& wave, const Options& options, std::ostream& out)
{
    if (command == "freq") {
        const auto edges = rising_edges(wave.time, wave.column(options.text("signal")), options.real("level"));
        const double f = frequency(edges, options.count("skip", 0));
        print(out, "f_ghz", "%.9g", f * 1e-9);

    } else if (command == "divide") {
        const double level = options.real("level");
        const auto in_edges = rising_edges(wave.time, wave.column(options.text("in")), level);
        const auto out_edges = rising_edges(wave.time, wave.column(options.text("out")), level);
        const auto result = check_divide(in_edges, out_edges, options.count("ratio", 1), options.count("skip", 0));
        print(out, "divide_ok", "%.0f", result.ok ? 1.0 : 0.0);
        print(out, "out_periods", "%.0f", result.periods);

    } else if (command == "lock") {
        const double level = options.real("level");
        const auto ref_edges = rising_edges(wave.time, wave.column(options.text("ref")), level);
        const auto div_edges = rising_edges(wave.time, wave.column(options.text("div")), level);
        const auto result = edge_error(ref_edges, div_edges, options.positive("period"), options.count("cycles", 1),
                                       wave.start(), wave.stop());
        print(out, "lock_pp_ps", "%.3f", result.peak_to_peak * 1e12);
        print(out, "static_phase_ps", "%.3f", std::fabs(result.mean) * 1e12);
        print(out, "phase_mean_ps", "%.3f", result.mean * 1e12);

    } else if (command == "spur") {
        const auto result = reference_spur(wave.time, wave.column(options.text("signal")), options.real("level"),
                                           options.positive("fref"), options.count("cycles", 1));
        print(out, "spur_dbc", "%.3f", result.spur_dbc);
        print(out, "carrier_ghz", "%.9g", result.carrier_hz * 1e-9);

    } else if (command == "power") {
        const double watts = mean_power(wave.time, wave.column(options.text("current")), options.real("vdd"),
                                        options.positive("period"), options.count("cycles", 1));
        print(out, "power_mw", "%.6g", watts * 1e3);

    } else if (command == "edges") {
        const auto edges = rising_edges(wave.time, wave.column(options.text("signal")), options.real("level"));
        if (edges.empty())
            throw MeasureError("no rising edges of '" + options.text("signal") + "'");
        for (double t : edges)
            print(out, "edge", "%.12g", t);
    }
}

}  // namespace

// ---- entry -------------------------------------------------------------------

int run_measure(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    if (args.empty() || args[0] == "help" || args[0] == "--help" || args[0] == "-h") {
        (args.empty() ? err : out) << usage_text;
        return args.empty() ? 2 : 0;
    }

    const auto command = commands.find(args[0]);
    if (command == commands.end()) {
        err << "bobriq-measure: unknown command '" << args[0] << "' (see bobriq-measure help)\n";
        return 2;
    }
    if (args.size() < 2) {
        err << "bobriq-measure: " << args[0] << ": no FILE given (see bobriq-measure help)\n";
        return 2;
    }

    const std::string& path = args[1];
    try {
        const Options options(command->second, args);
        const Waveform wave = read_wrdata(path);

        // Figures are held back until every one has been computed, so an
        // error never leaves a partial set on stdout.
        std::ostringstream figures;
        run_command(args[0], wave, options, figures);
        out << figures.str();
        return 0;
    } catch (const UsageError& error) {
        err << "bobriq-measure: " << args[0] << ": " << error.message << " (see bobriq-measure help)\n";
        return 2;
    } catch (const MeasureError& error) {
        err << "bobriq-measure: " << path << ": " << error.what() << '\n';
        return 1;
    } catch (const std::exception& error) {
        err << "bobriq-measure: " << path << ": internal error: " << error.what() << '\n';
        return 1;
    }
}

}  // namespace bobriq
