// ============================================================================
// waveform.hpp
// Sampled waveforms, wrdata reading and crossings
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class MeasureError : public std::runtime_error {
public:
    explicit MeasureError(const std::string& message) : std::runtime_error(message) {}
};

// ----------------------------------------------------------------------------
// Waveform
// ----------------------------------------------------------------------------

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;

    double start() const;
    double end() const;

    // Linear interpolation; throws outside [start, end].
    double at(double t) const;

    // As at(), for rising t; cursor carries the segment between calls.
    double at_walk(double t, size_t& cursor) const;

    // Checks non-decreasing time, finite values and at least two points.
    void validate(const std::string& name) const;
};

Waveform difference(const Waveform& positive, const Waveform& negative);
Waveform inverted(const Waveform& wave);

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

// One waveform per time/value column pair of an ngspice wrdata file.
std::vector<Waveform> read_wrdata(const std::string& path);

// Two columns (time, v) or four columns (time, vp, time, vn) giving vp - vn.
Waveform read_differential(const std::string& path);

// Characters '0' and '1', on one line or one a line; whitespace is ignored.
std::vector<int> read_bits(const std::string& path);

// ----------------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------------

struct Crossing {
    double time;
    bool   rising;
};

// Zero crossings with from <= time <= to; a level of exactly 0 counts as low.
std::vector<Crossing> crossings(const Waveform& wave, double from, double to);

void check_window(const Waveform& wave, double from, double to, const std::string& name);

}  // namespace measure
