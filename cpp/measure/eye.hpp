// ============================================================================
// eye.hpp
// NRZ eye opening, alignment and bit check
// ============================================================================
#pragma once

#include <limits>
#include <vector>

#include "waveform.hpp"

namespace measure {

// Slot k of the waveform covers [k * ui, (k + 1) * ui) from time 0 and is
// sampled at k * ui + phase. At latency L, slot k carries sent bit k - L.

struct LaneSettings {
    double ui           = 100e-12;
    double from         = 0.0;
    double to           = 0.0;
    int    max_latency  = 256;
    int    align_phases = 25;         // phases per UI tried for alignment
    double phase_step   = 1e-12;      // eye scan step
};

struct Alignment {
    int    latency = 0;
    long   checked = 0;
    long   errors  = 0;
    double phase   = 0.0;
};

struct Eye {
    double height     = 0.0;          // opening at the centre (V), negative if closed
    double width_ui   = 0.0;
    double phase      = 0.0;          // centre, in [0, ui)
    int    latency    = 0;            // latency that goes with phase
    double left_edge  = 0.0;          // open region, relative to the slot start
    double right_edge = 0.0;
    long   ones       = 0;
    long   zeros      = 0;
};

struct LaneResult {
    Eye       eye;
    Alignment check;
};

// Sign decisions at one phase against every latency in 0..max_latency.
Alignment align_at_phase(const Waveform& wave, const std::vector<int>& bits,
                         const LaneSettings& settings, double phase,
                         int preferred_latency = std::numeric_limits<int>::min());

// Opening min(v | 1) - max(v | 0) at one phase for a known latency.
double opening_at(const Waveform& wave, const std::vector<int>& bits, double ui,
                  double from, double to, int latency, double phase);

// Eye scan over one UI either side of a starting phase at a known latency.
Eye measure_eye(const Waveform& wave, const std::vector<int>& bits, const LaneSettings& settings,
                int latency, double start_phase);

// Alignment at every trial phase, eye at the best one, bit check at its centre.
LaneResult check_lane(const Waveform& wave, const std::vector<int>& bits,
                      const LaneSettings& settings);

}  // namespace measure
