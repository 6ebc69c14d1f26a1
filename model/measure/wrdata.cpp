// =============================================================================
// wrdata.cpp    ngspice wrdata waveform reader
// =============================================================================

#include "wrdata.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>
#include <system_error>

namespace bobriq {

namespace {

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\v' || c == '\f';
}

bool is_blank(const std::string& line)
{
    for (char c : line)
        if (!is_space(c))
            return false;
    return true;
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && is_space(line[position]))
            ++position;
        const size_t begin = position;
        while (position < line.size() && !is_space(line[position]))
            ++position;
        if (position > begin)
            fields.emplace_back(line, begin, position - begin);
    }
    return fields;
}

std::string lowercase(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

[[noreturn]] void fail(const std::string& message)
{
    throw MeasureError(message);
}

double parse_number(const std::string& field, size_t line_number)
{
    double value = 0.0;
    const char* end = field.data() + field.size();
    const auto [stop, error] = std::from_chars(field.data(), end, value);
    if (stop != end || error == std::errc::invalid_argument)
        fail("garbled number '" + field + "' on line " + std::to_string(line_number));
    if (error == std::errc::result_out_of_range || !std::isfinite(value))
        fail("number out of range or not finite '" + field + "' on line " + std::to_string(line_number));
    return value;
}

}  // namespace

// ---- column lookup -----------------------------------------------------------

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];

    // A bench script may give a bare node name, which ngspice writes as v(node).
    const std::string wanted = lowercase(name);
    const std::string as_voltage = "v(" + wanted + ")";
    for (size_t i = 0; i < names.size(); ++i) {
        const std::string have = lowercase(names[i]);
        if (have == wanted || have == as_voltage)
            return columns[i];
    }

    std::string known;
    for (const auto& n : names)
        known += (known.empty() ? "" : " ") + n;
    fail("no vector '" + name + "' (file has: " + known + ")");
}

// ---- parser ------------------------------------------------------------------

Waveform parse_wrdata(const std::string& text, const std::string& path)
{
    Waveform wave;
    wave.path = path;

    if (text.empty())
        fail("empty file");
    if (text.back() != '\n')
        fail("truncated last line (no newline at end of file)");

    std::istringstream stream(text);
    std::string line;
    size_t line_number = 0;

    // header
    std::vector<std::string> header;
    while (std::getline(stream, line)) {
        ++line_number;
        if (!is_blank(line)) {
            header = split_fields(line);
            break;
        }
    }
    if (header.empty())
        fail("no header line");
    {
        const char* first = header[0].c_str();
        char* end = nullptr;
        std::strtod(first, &end);
        if (end != first)
            fail("no header line of vector names (write with 'set wr_vecnames')");
    }
    if (header.size() < 2)
        fail("header names no vector after the time column");

    // Without wr_singlescale ngspice repeats the scale before every vector.
    // That layout is taken only when every even column carries the scale name.
    const std::string scale = header[0];
    bool repeated_scale = header.size() > 2 && header.size() % 2 == 0;
    for (size_t i = 2; repeated_scale && i < header.size(); i += 2)
        repeated_scale = header[i] == scale;
    if (!repeated_scale)
        for (size_t i = 1; i < header.size(); ++i)
            if (header[i] == scale)
                fail("scale '" + scale + "' repeated in the header in an unknown layout");

    std::vector<size_t> value_fields;
    if (repeated_scale)
        for (size_t i = 1; i < header.size(); i += 2)
            value_fields.push_back(i);
    else
        for (size_t i = 1; i < header.size(); ++i)
            value_fields.push_back(i);

    for (size_t field : value_fields)
        wave.names.push_back(header[field]);
    wave.columns.resize(value_fields.size());

    // rows
    std::vector<double> row;
    row.reserve(header.size());
    std::vector<std::string> fields;
    while (std::getline(stream, line)) {
        ++line_number;
        if (is_blank(line))
            continue;

        fields = split_fields(line);
        if (fields.size() != header.size())
            fail("ragged row on line " + std::to_string(line_number) + " (" + std::to_string(fields.size()) +
                 " fields, header has " + std::to_string(header.size()) + ")");
        row.clear();
        for (const auto& field : fields)
            row.push_back(parse_number(field, line_number));

        if (repeated_scale)
            for (size_t i = 2; i < row.size(); i += 2)
                if (row[i] != row[0])
                    fail("scale columns disagree on line " + std::to_string(line_number));

        if (!wave.time.empty() && row[0] < wave.time.back())
            fail("time goes backwards on line " + std::to_string(line_number));

        wave.time.push_back(row[0]);
        for (size_t c = 0; c < value_fields.size(); ++c)
            wave.columns[c].push_back(row[value_fields[c]]);
    }

    if (wave.time.size() < 2)
        fail("fewer than two data rows");
    if (!(wave.duration() > 0.0))
        fail("record has zero length in time");
    return wave;
}

Waveform read_wrdata(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        fail("cannot open file");
    std::ostringstream content;
    content << file.rdbuf();
    if (file.bad())
        fail("read error");
    return parse_wrdata(content.str(), path);
}

}  // namespace bobriq
