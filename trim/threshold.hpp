// ============================================================================
// threshold.hpp
// Decision threshold of a clocked comparator on a ramp
// ============================================================================
#pragma once

#include <vector>

#include "../cpp/measure/waveform.hpp"

namespace trim {

struct Decision {
    double input;     // input at the evaluating clock edge
    bool   value;     // decision held at the end of the evaluation
};

// Rising clock crossings of level inside [from, to]; each takes the input at
// the crossing and the decision at the clock's next falling crossing.
std::vector<Decision> decisions(const measure::Waveform& input, const measure::Waveform& clock,
                                const measure::Waveform& decision, double level, double from,
                                double to);

struct Threshold {
    double level      = 0.0;    // mean of the up and down ramps' thresholds
    double hysteresis = 0.0;    // half their difference, the filter's lag
    int    polarity   = 0;      // +1 when the decision is 1 above the threshold
    long   count      = 0;      // decisions used
};

// Each ramp ends on the other decision than it starts, both in the same
// sense; its threshold lies halfway between the input before its first
// change and the input at its last change.
Threshold ramp_threshold(const std::vector<Decision>& up, const std::vector<Decision>& down);

}  // namespace trim
