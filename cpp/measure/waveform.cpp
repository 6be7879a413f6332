// ============================================================================
// waveform.cpp
// Sampled waveforms, wrdata reading and crossings
// ============================================================================
#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::string location(const std::string& path, long line)
{
    return path + ":" + std::to_string(line);
}

bool parse_number(const std::string& token, double& number)
{
    const char* text = token.c_str();
    char*       stop = nullptr;
    errno  = 0;
    number = std::strtod(text, &stop);
    return stop != text && *stop == '\0' && errno != ERANGE && std::isfinite(number);
}

}  // namespace

// ----------------------------------------------------------------------------
// Waveform
// ----------------------------------------------------------------------------

double Waveform::start() const
{
    if (time.empty())
        throw MeasureError("waveform is empty");
    return time.front();
}

double Waveform::end() const
{
    if (time.empty())
        throw MeasureError("waveform is empty");
    return time.back();
}

double Waveform::at(double t) const
{
    if (time.size() < 2)
        throw MeasureError("waveform has fewer than two points");
    if (!std::isfinite(t) || t < time.front() || t > time.back()) {
        std::ostringstream message;
        message << "time " << t << " s is outside the waveform (" << time.front() << " to "
                << time.back() << " s)";
        throw MeasureError(message.str());
    }

    // upper_bound so that a repeated time point takes its later value
    size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (upper >= time.size())
        return value.back();
    if (upper == 0)
        return value.front();
    size_t lower = upper - 1;
    double span  = time[upper] - time[lower];
    if (span <= 0.0)
        return value[upper];
    double fraction = (t - time[lower]) / span;
    return value[lower] + fraction * (value[upper] - value[lower]);
}

double Waveform::at_walk(double t, size_t& cursor) const
{
    if (cursor >= time.size() || time[cursor] > t || t > time.back())
        return at(t);
    while (cursor + 1 < time.size() && time[cursor + 1] <= t)
        ++cursor;
    if (cursor + 1 >= time.size())
        return value.back();
    double span = time[cursor + 1] - time[cursor];
    if (span <= 0.0)
        return value[cursor + 1];
    double fraction = (t - time[cursor]) / span;
    return value[cursor] + fraction * (value[cursor + 1] - value[cursor]);
}

void Waveform::validate(const std::string& name) const
{
    if (time.size() != value.size())
        throw MeasureError(name + ": time and value lengths differ");
    if (time.size() < 2)
        throw MeasureError(name + ": fewer than two points");
    for (size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i]))
            throw MeasureError(name + ": non-finite sample at point " + std::to_string(i));
        if (i > 0 && time[i] < time[i - 1])
            throw MeasureError(name + ": time decreases at point " + std::to_string(i));
    }
    if (time.back() <= time.front())
        throw MeasureError(name + ": zero time span");
}

Waveform difference(const Waveform& positive, const Waveform& negative)
{
    positive.validate("positive waveform");
    negative.validate("negative waveform");
    Waveform result;
    result.time.reserve(positive.time.size());
    result.value.reserve(positive.time.size());
    for (size_t i = 0; i < positive.time.size(); ++i) {
        double t = positive.time[i];
        result.time.push_back(t);
        result.value.push_back(positive.value[i] - negative.at(t));
    }
    return result;
}

Waveform inverted(const Waveform& wave)
{
    Waveform result = wave;
    for (double& v : result.value)
        v = -v;
    return result;
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

std::vector<Waveform> read_wrdata(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open waveform file");

    std::vector<Waveform> waves;
    size_t                columns = 0;
    std::string           line;
    long                  number = 0;

    while (std::getline(input, line)) {
        ++number;
        std::istringstream  stream(line);
        std::vector<double> fields;
        std::string         token;
        while (stream >> token) {
            double field = 0.0;
            if (!parse_number(token, field))
                throw MeasureError(location(path, number) + ": not a finite number: '" + token + "'");
            fields.push_back(field);
        }
        if (fields.empty())
            continue;

        if (columns == 0) {
            if (fields.size() % 2 != 0)
                throw MeasureError(location(path, number) + ": odd number of columns (" +
                                   std::to_string(fields.size()) + "), expected time/value pairs");
            columns = fields.size();
            waves.resize(columns / 2);
        } else if (fields.size() != columns) {
            throw MeasureError(location(path, number) + ": " + std::to_string(fields.size()) +
                               " columns where the file has " + std::to_string(columns));
        }

        for (size_t pair = 0; pair < columns / 2; ++pair) {
            Waveform& wave = waves[pair];
            double    t    = fields[2 * pair];
            if (!wave.time.empty() && t < wave.time.back())
                throw MeasureError(location(path, number) + ": time decreases in column " +
                                   std::to_string(2 * pair + 1));
            wave.time.push_back(t);
            wave.value.push_back(fields[2 * pair + 1]);
        }
    }
    if (input.bad())
        throw MeasureError(path + ": read error");
    if (waves.empty())
        throw MeasureError(path + ": no data lines");
    for (size_t pair = 0; pair < waves.size(); ++pair)
        waves[pair].validate(path + " pair " + std::to_string(pair + 1));
    return waves;
}

Waveform read_differential(const std::string& path)
{
    std::vector<Waveform> waves = read_wrdata(path);
    if (waves.size() == 1)
        return waves[0];
    if (waves.size() == 2)
        return difference(waves[0], waves[1]);
    throw MeasureError(path + ": " + std::to_string(2 * waves.size()) +
                       " columns, expected 2 (time, v) or 4 (time, vp, time, vn)");
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open bit file");

    std::vector<int> bits;
    std::string      line;
    long             number = 0;
    while (std::getline(input, line)) {
        ++number;
        for (char c : line) {
            if (c == '0' || c == '1')
                bits.push_back(c - '0');
            else if (c != ' ' && c != '\t' && c != '\r')
                throw MeasureError(location(path, number) + ": unexpected character '" +
                                   std::string(1, c) + "' in bit file");
        }
    }
    if (input.bad())
        throw MeasureError(path + ": read error");
    if (bits.empty())
        throw MeasureError(path + ": no bits");
    return bits;
}

// ----------------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------------

void check_window(const Waveform& wave, double from, double to, const std::string& name)
{
    if (!std::isfinite(from) || !std::isfinite(to) || !(to > from)) {
        std::ostringstream message;
        message << name << ": empty window (from " << from << " s to " << to << " s)";
        throw MeasureError(message.str());
    }
    wave.validate(name);
    if (from < wave.start() || to > wave.end()) {
        std::ostringstream message;
        message << name << ": window " << from << " to " << to << " s is not inside the waveform ("
                << wave.start() << " to " << wave.end() << " s)";
        throw MeasureError(message.str());
    }
}

std::vector<Crossing> crossings(const Waveform& wave, double from, double to)
{
    std::vector<Crossing> result;
    for (size_t i = 0; i + 1 < wave.time.size(); ++i) {
        double v0 = wave.value[i];
        double v1 = wave.value[i + 1];
        bool   high0 = v0 > 0.0;
        bool   high1 = v1 > 0.0;
        if (high0 == high1)
            continue;

        double t0 = wave.time[i];
        double t1 = wave.time[i + 1];
        double t  = t0 + (t1 - t0) * (0.0 - v0) / (v1 - v0);
        if (t >= from && t <= to)
            result.push_back({t, high1});
    }
    return result;
}

}  // namespace measure
