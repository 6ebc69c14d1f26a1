// =============================================================================
// characterisation.cpp    Reader of the block characterisation file
// =============================================================================

#include "characterisation.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace bobriq {

namespace {

struct Reader {
    std::string path;
    int line = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        std::ostringstream message;
        message << path;
        if (line > 0)
            message << ":" << line;
        message << ": " << what;
        throw std::runtime_error(message.str());
    }

    double number(const std::string& text) const
    {
        errno = 0;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
            fail("not a number: '" + text + "'");
        return value;
    }

    int code(const std::string& text, int low, int high) const
    {
        double value = number(text);
        if (value != std::floor(value) || value < low || value > high)
            fail("code out of range " + std::to_string(low) + " to " + std::to_string(high) + ": '" + text + "'");
        return static_cast<int>(value);
    }

    double positive(const std::string& text) const
    {
        double value = number(text);
        if (value <= 0.0)
            fail("must be positive: '" + text + "'");
        return value;
    }
};

// ---- record shapes -----------------------------------------------------------

const std::map<std::string, size_t> fields_of = {
    {"corner", 1},   {"vdd_v", 1},       {"fref_hz", 1},     {"filter", 5},
    {"ring", 4},       {"pump", 4},        {"pfd", 5},
    {"pfd_point", 4},  {"pfd_reset_s", 1}, {"div_delay_s", 1}, {"tap_delay_s", 1},
    {"preset_tau_s", 3},
};

const std::set<std::string> single = {
    "corner", "vdd_v", "fref_hz", "filter", "pfd_reset_s", "div_delay_s", "tap_delay_s", "preset_tau_s",
};

const std::set<std::string> required = {
    "corner", "vdd_v", "fref_hz", "filter", "ring", "pump", "pfd",
    "pfd_reset_s", "div_delay_s", "tap_delay_s", "preset_tau_s",
};

template <typename Point, typename Key>
void check_ascending(const Reader& reader, const std::vector<Point>& points, Key key, const std::string& what)
{
    for (size_t i = 1; i < points.size(); ++i)
        if (!(key(points[i]) > key(points[i - 1])))
            reader.fail(what + " not strictly ascending");
}

}  // namespace

Characterisation read_characterisation(const std::string& path)
{
    Reader reader{path};
    std::ifstream file(path);
    if (!file)
        reader.fail("cannot open characterisation file");

    Characterisation result;
    std::map<std::string, int> seen;
    std::string text;

    // ---- records -------------------------------------------------------------
    while (std::getline(file, text)) {
        ++reader.line;
        auto hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;

        const std::string key = fields[0];
        fields.erase(fields.begin());
        auto shape = fields_of.find(key);
        if (shape == fields_of.end())
            reader.fail("unknown key '" + key + "'");
        if (fields.size() != shape->second)
            reader.fail("'" + key + "' needs " + std::to_string(shape->second) + " fields, has " +
                        std::to_string(fields.size()));
        if (single.count(key) && seen[key] > 0)
            reader.fail("'" + key + "' given twice");
        ++seen[key];

        if (key == "corner") {
            result.corner = fields[0];
        } else if (key == "vdd_v") {
            result.vdd_v = reader.positive(fields[0]);
        } else if (key == "fref_hz") {
            result.fref_hz = reader.positive(fields[0]);
        } else if (key == "filter") {
            result.c1_f   = reader.positive(fields[0]);
            result.r2_ohm = reader.positive(fields[1]);
            result.c2_f   = reader.positive(fields[2]);
            result.r3_ohm = reader.positive(fields[3]);
            result.c3_f   = reader.positive(fields[4]);
        } else if (key == "ring") {
            int band = reader.code(fields[0], 0, 15);
            result.ring[band].push_back({reader.number(fields[1]), reader.positive(fields[2]), reader.positive(fields[3])});
        } else if (key == "pump") {
            int trim = reader.code(fields[0], 0, 15);
            double up = reader.number(fields[2]);
            double down = reader.number(fields[3]);
            if (up <= 0.0 || down <= 0.0)
                reader.fail("pump currents must be positive");
            result.pump[trim].push_back({reader.number(fields[1]), up, down});
        } else if (key == "pfd") {
            double gain = reader.number(fields[3]);
            if (gain <= 0.0)
                reader.fail("pfd charge does not rise with REF leading");
            result.pfd.push_back({reader.code(fields[0], 0, 15), reader.positive(fields[1]), reader.number(fields[2]),
                                  gain, reader.positive(fields[4])});
        } else if (key == "pfd_point") {
            result.pfd_points.push_back({reader.code(fields[0], 0, 15), reader.positive(fields[1]),
                                         reader.number(fields[2]), reader.number(fields[3])});
        } else if (key == "pfd_reset_s") {
            result.pfd_reset_s = reader.positive(fields[0]);
        } else if (key == "div_delay_s") {
            result.div_delay_s = reader.number(fields[0]);
        } else if (key == "tap_delay_s") {
            result.tap_delay_s = reader.number(fields[0]);
        } else if (key == "preset_tau_s") {
            for (int node = 0; node < 3; ++node)
                result.preset_tau_s[node] = reader.positive(fields[node]);
        }
    }
    if (file.bad())
        reader.fail("read error");
    reader.line = 0;

    // ---- completeness --------------------------------------------------------
    for (const auto& key : required)
        if (!seen.count(key))
            reader.fail("missing record '" + key + "'");
    if (result.div_delay_s < 0.0 || result.tap_delay_s < 0.0)
        reader.fail("negative divider delay");
    for (const auto& [band, points] : result.ring) {
        std::string name = "ring band " + std::to_string(band);
        if (points.size() < 5)
            reader.fail(name + " has fewer than 5 points");
        check_ascending(reader, points, [](const RingPoint& p) { return p.vctrl_v; }, name + " vctrl");
        check_ascending(reader, points, [](const RingPoint& p) { return p.f_hz; }, name + " frequency");
    }

    for (int trim = 0; trim < 16; ++trim) {
        std::string name = "pump trim " + std::to_string(trim);
        if (result.pump[trim].size() < 3)
            reader.fail(name + " has fewer than 3 points");
        check_ascending(reader, result.pump[trim], [](const PumpPoint& p) { return p.vctrl_v; }, name + " vctrl");
    }

    // One line a trim and vctrl, inside the supply, and each recorded
    // transfer in phase order.
    for (size_t i = 0; i < result.pfd.size(); ++i) {
        const PfdLine& line = result.pfd[i];
        if (line.vctrl_v >= result.vdd_v)
            reader.fail("pfd vctrl outside the supply");
        for (size_t j = 0; j < i; ++j)
            if (result.pfd[j].trim == line.trim && result.pfd[j].vctrl_v == line.vctrl_v)
                reader.fail("pfd line given twice at trim " + std::to_string(line.trim));
    }
    for (size_t i = 1; i < result.pfd_points.size(); ++i) {
        const PfdPoint& a = result.pfd_points[i - 1];
        const PfdPoint& b = result.pfd_points[i];
        if (a.trim == b.trim && a.vctrl_v == b.vctrl_v && !(b.phase_s > a.phase_s))
            reader.fail("pfd_point phase not strictly ascending");
    }

    return result;
}

}  // namespace bobriq
