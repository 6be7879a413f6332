// ============================================================================
// threshold.cpp
// Decision threshold of a clocked comparator on a ramp
// ============================================================================
#include "threshold.hpp"

#include <cmath>
#include <string>

namespace trim {

using measure::MeasureError;

std::vector<Decision> decisions(const measure::Waveform& input, const measure::Waveform& clock,
                                const measure::Waveform& decision, double level, double from,
                                double to)
{
    measure::Waveform shifted = clock;
    for (double& v : shifted.value)
        v -= level;
    measure::check_window(shifted, from, to, "clock");
    std::vector<measure::Crossing> edges = measure::crossings(shifted, from, shifted.end());

    std::vector<Decision> result;
    for (size_t i = 0; i < edges.size(); ++i) {
        if (!edges[i].rising || edges[i].time > to)
            continue;
        size_t j = i + 1;
        while (j < edges.size() && edges[j].rising)
            ++j;
        if (j == edges.size())
            break;
        Decision point;
        point.input = input.at(edges[i].time);
        point.value = decision.at(edges[j].time) > level;
        result.push_back(point);
    }
    return result;
}

namespace {

struct Change {
    double level;
    int    polarity;
};

Change single_change(const std::vector<Decision>& ramp, bool rising, const std::string& name)
{
    if (ramp.size() < 2)
        throw MeasureError(name + " ramp: fewer than two decisions");
    for (size_t i = 1; i < ramp.size(); ++i) {
        bool forward = ramp[i].input > ramp[i - 1].input;
        if (forward != rising || ramp[i].input == ramp[i - 1].input)
            throw MeasureError(name + " ramp: input does not move " + (rising ? "up" : "down") +
                               " at every decision");
    }
    if (ramp.front().value == ramp.back().value)
        throw MeasureError(name + " ramp: the decision ends where it starts, the threshold lies outside the ramp");

    // A decision may toggle near its threshold; the first and last change
    // must then lie within a quarter of the ramp.
    size_t first = 0, last = 0;
    for (size_t i = 1; i < ramp.size(); ++i) {
        if (ramp[i].value == ramp[i - 1].value)
            continue;
        if (first == 0)
            first = i;
        last = i;
    }
    double span = std::fabs(ramp.back().input - ramp.front().input);
    if (std::fabs(ramp[last].input - ramp[first - 1].input) > 0.25 * span)
        throw MeasureError(name + " ramp: the decision toggles over more than a quarter of the ramp");

    Change change;
    change.level    = 0.5 * (ramp[first - 1].input + ramp[last].input);
    change.polarity = (ramp.back().value == rising) ? 1 : -1;
    return change;
}

}  // namespace

Threshold ramp_threshold(const std::vector<Decision>& up, const std::vector<Decision>& down)
{
    Change rise = single_change(up, true, "up");
    Change fall = single_change(down, false, "down");
    if (rise.polarity != fall.polarity)
        throw MeasureError("the up and down ramps decide in opposite senses");

    Threshold threshold;
    threshold.level      = 0.5 * (rise.level + fall.level);
    threshold.hysteresis = 0.5 * (rise.level - fall.level);
    threshold.polarity   = rise.polarity;
    threshold.count      = static_cast<long>(up.size() + down.size());
    return threshold;
}

}  // namespace trim
