// =============================================================================
// mismatch.cpp    Seeded threshold mismatch for a netlist
// =============================================================================

#include "mismatch.hpp"

#include "wrdata.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace bobriq {

namespace {

constexpr double two_pi = 6.283185307179586476925;

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> fields(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// An inline comment starts at a '$' or ';' that follows white space.
size_t comment_start(const std::string& line)
{
    for (size_t i = 1; i < line.size(); ++i)
        if ((line[i] == '$' || line[i] == ';') && std::isspace(static_cast<unsigned char>(line[i - 1])))
            return i;
    return std::string::npos;
}

std::string code_part(const std::string& line)
{
    const size_t cut = comment_start(line);
    return cut == std::string::npos ? line : line.substr(0, cut);
}

std::string where(size_t line_number)
{
    return "line " + std::to_string(line_number) + ": ";
}

// nfin from the instance's own fields, continuation lines included
double read_nfin(const std::vector<std::string>& words, size_t line_number)
{
    double nfin = -1.0;
    for (size_t i = 0; i < words.size(); ++i) {
        const std::string word = lower(words[i]);
        if (word.compare(0, 9, "delvtrand") == 0)
            throw MeasureError(where(line_number) + "device " + words[0] + " already has delvtrand");
        if (word.compare(0, 5, "nfin=") != 0)
            continue;
        if (nfin > 0.0)
            throw MeasureError(where(line_number) + "device " + words[0] + " gives nfin twice");
        const std::string value = word.substr(5);
        char* end = nullptr;
        errno = 0;
        nfin = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || errno == ERANGE || !(nfin >= 1.0) || nfin != std::floor(nfin))
            throw MeasureError(where(line_number) + "device " + words[0] + " has a garbled nfin '" + value + "'");
    }
    if (nfin < 0.0)
        throw MeasureError(where(line_number) + "device " + words[0] + " has no nfin");
    return nfin;
}

}  // namespace

// ---- normal draws ------------------------------------------------------------

double NormalSource::uniform()
{
    return static_cast<double>(engine_() >> 11) * 0x1.0p-53;
}

double NormalSource::next()
{
    if (held_) {
        held_ = false;
        return spare_;
    }
    const double u1 = 1.0 - uniform();  // (0, 1], so the log is finite
    const double u2 = uniform();
    const double radius = std::sqrt(-2.0 * std::log(u1));
    spare_ = radius * std::sin(two_pi * u2);
    held_ = true;
    return radius * std::cos(two_pi * u2);
}

// ---- netlist -----------------------------------------------------------------

MismatchResult apply_mismatch(const std::string& netlist, const std::set<std::string>& cells, std::uint64_t seed,
                              double sigma)
{
    if (!(sigma >= 0.0) || !std::isfinite(sigma))
        throw MeasureError("sigma must be zero or positive");

    std::vector<std::string> lines;
    {
        std::istringstream stream(netlist);
        std::string line;
        while (std::getline(stream, line))
            lines.push_back(line);
    }

    NormalSource source(seed);
    MismatchResult result;
    std::set<std::string> found;
    std::string cell;
    std::ostringstream out;

    for (size_t i = 0; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        const std::vector<std::string> words = fields(code_part(line));
        const std::string head = words.empty() ? "" : lower(words[0]);

        if (head == ".subckt") {
            if (!cell.empty())
                throw MeasureError(where(i + 1) + "subcircuit inside " + cell);
            if (words.size() < 2)
                throw MeasureError(where(i + 1) + "subcircuit without a name");
            if (cells.count(lower(words[1]))) {
                cell = lower(words[1]);
                if (!found.insert(cell).second)
                    throw MeasureError(where(i + 1) + "subcircuit " + cell + " is defined twice");
            }
            out << line << '\n';
            continue;
        }
        if (head == ".ends") {
            cell.clear();
            out << line << '\n';
            continue;
        }
        if (cell.empty() || words.empty() || (head[0] != 'n' && head[0] != 'x')) {
            out << line << '\n';
            continue;
        }

        // A nested instance would share one draw among all of its copies.
        if (head[0] == 'x')
            throw MeasureError(where(i + 1) + "instance " + words[0] + " inside " + cell +
                               " would share its devices' draws");

        std::vector<std::string> all = words;
        for (size_t j = i + 1; j < lines.size() && !lines[j].empty() && lines[j][0] == '+'; ++j)
            for (const auto& word : fields(code_part(lines[j]).substr(1)))
                all.push_back(word);
        if (all.size() < 7)
            throw MeasureError(where(i + 1) + "garbled device line '" + line + "'");

        MismatchDraw draw;
        draw.cell = cell;
        draw.device = words[0];
        draw.nfin = read_nfin(all, i + 1);
        draw.delvtrand = sigma / std::sqrt(draw.nfin) * source.next();
        result.draws.push_back(draw);

        char value[48];
        std::snprintf(value, sizeof value, " delvtrand=%.6e", draw.delvtrand);
        const size_t cut = comment_start(line);
        if (cut == std::string::npos)
            out << line << value << '\n';
        else
            out << line.substr(0, cut) << (value + 1) << ' ' << line.substr(cut) << '\n';
    }

    if (!cell.empty())
        throw MeasureError("subcircuit " + cell + " has no .ends");
    for (const auto& name : cells) {
        if (!found.count(name))
            throw MeasureError("no subcircuit " + name + " in the netlist");
        bool any = false;
        for (const auto& draw : result.draws)
            any = any || draw.cell == name;
        if (!any)
            throw MeasureError("subcircuit " + name + " holds no device");
    }
    result.netlist = out.str();
    return result;
}

}  // namespace bobriq
