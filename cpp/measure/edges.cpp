// ============================================================================
// edges.cpp
// Data-to-clock edge margin and clock duty
// ============================================================================
#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace measure {

// ----------------------------------------------------------------------------
// Edge margin
// ----------------------------------------------------------------------------

EdgeMargin edge_margin(const std::vector<Waveform>& data, const Waveform& clock, double from,
                       double to)
{
    if (data.empty())
        throw MeasureError("edge margin: no data waveform");
    check_window(clock, from, to, "clock waveform");

    std::vector<double> clock_times;
    for (const Crossing& c : crossings(clock, clock.start(), clock.end()))
        clock_times.push_back(c.time);
    if (clock_times.empty())
        throw MeasureError("clock waveform has no crossing");

    EdgeMargin result;
    result.margin = std::numeric_limits<double>::infinity();

    for (size_t index = 0; index < data.size(); ++index) {
        std::string name = "data waveform " + std::to_string(index + 1);
        check_window(data[index], from, to, name);

        // An input that never changes would leave its margin unmeasured
        std::vector<Crossing> edges = crossings(data[index], from, to);
        if (edges.empty())
            throw MeasureError(name + ": no crossing inside the window");

        for (const Crossing& c : edges) {
            // A data edge outside the clock's crossings has an unseen neighbour
            if (c.time < clock_times.front() || c.time > clock_times.back()) {
                std::ostringstream message;
                message << name << ": crossing at " << c.time
                        << " s is not between two clock crossings";
                throw MeasureError(message.str());
            }

            auto   after   = std::lower_bound(clock_times.begin(), clock_times.end(), c.time);
            double nearest = *after;
            if (after != clock_times.begin() && c.time - *(after - 1) < *after - c.time)
                nearest = *(after - 1);

            double distance = std::fabs(c.time - nearest);
            ++result.data_edges;
            if (distance < result.margin) {
                result.margin     = distance;
                result.data_time  = c.time;
                result.clock_time = nearest;
            }
        }
    }
    return result;
}

// ----------------------------------------------------------------------------
// Setup and hold
// ----------------------------------------------------------------------------

SetupHold setup_hold(const std::vector<Waveform>& data, const Waveform& clock, bool falling,
                     double from, double to)
{
    if (data.empty())
        throw MeasureError("setup and hold: no data waveform");
    check_window(clock, from, to, "clock waveform");

    std::vector<double> edges;
    for (const Crossing& c : crossings(clock, from, to))
        if (c.rising != falling)
            edges.push_back(c.time);
    if (edges.empty())
        throw MeasureError("clock waveform has no sampling edge inside the window");

    std::vector<std::vector<double>> changes;
    for (size_t index = 0; index < data.size(); ++index) {
        std::string name = "data waveform " + std::to_string(index + 1);
        check_window(data[index], from, to, name);
        std::vector<double> times;
        for (const Crossing& c : crossings(data[index], data[index].start(), data[index].end()))
            times.push_back(c.time);
        if (times.empty())
            throw MeasureError(name + ": no crossing");
        changes.push_back(times);
    }

    SetupHold result;
    result.setup = std::numeric_limits<double>::infinity();
    result.hold  = std::numeric_limits<double>::infinity();
    for (double edge : edges) {
        bool   bounded = true;
        double setup   = std::numeric_limits<double>::infinity();
        double hold    = std::numeric_limits<double>::infinity();
        for (const std::vector<double>& times : changes) {
            auto after = std::upper_bound(times.begin(), times.end(), edge);
            if (after == times.begin() || after == times.end()) {
                bounded = false;
                break;
            }
            setup = std::min(setup, edge - *(after - 1));
            hold  = std::min(hold, *after - edge);
        }
        if (!bounded)
            continue;
        ++result.samples;
        result.setup = std::min(result.setup, setup);
        result.hold  = std::min(result.hold, hold);
    }
    if (result.samples == 0)
        throw MeasureError("no sampling edge has data crossings on both sides");
    return result;
}

// ----------------------------------------------------------------------------
// Duty
// ----------------------------------------------------------------------------

Duty measure_duty(const Waveform& clock, double from, double to)
{
    check_window(clock, from, to, "clock waveform");
    std::vector<Crossing> edges = crossings(clock, from, to);

    Duty   duty;
    double high_sum = 0.0, low_sum = 0.0;
    for (size_t i = 0; i + 1 < edges.size(); ++i) {
        double span = edges[i + 1].time - edges[i].time;
        if (edges[i].rising) {
            high_sum += span;
            ++duty.high_count;
        } else {
            low_sum += span;
            ++duty.low_count;
        }
    }
    if (duty.high_count == 0 || duty.low_count == 0)
        throw MeasureError("duty: the window holds no whole high and low half-period");

    duty.mean_high      = high_sum / duty.high_count;
    duty.mean_low       = low_sum / duty.low_count;
    duty.high_minus_low = duty.mean_high - duty.mean_low;
    return duty;
}

}  // namespace measure
