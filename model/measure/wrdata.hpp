// =============================================================================
// wrdata.hpp    ngspice wrdata waveform reader
// =============================================================================

#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace bobriq {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    double start() const { return time.front(); }
    double stop() const { return time.back(); }
    double duration() const { return time.back() - time.front(); }
};

Waveform parse_wrdata(const std::string& text, const std::string& path);
Waveform read_wrdata(const std::string& path);

}  // namespace bobriq
