// ============================================================================
// edges.hpp
// Data-to-clock edge margin and clock duty
// ============================================================================
#pragma once

#include <vector>

#include "waveform.hpp"

namespace measure {

struct EdgeMargin {
    double margin     = 0.0;          // smallest |t_data - t_clock| (s)
    double data_time  = 0.0;
    double clock_time = 0.0;
    long   data_edges = 0;
};

// Every data crossing inside [from, to] against its nearest clock crossing;
// each data waveform must cross at least once.
EdgeMargin edge_margin(const std::vector<Waveform>& data, const Waveform& clock, double from,
                       double to);

struct SetupHold {
    double setup   = 0.0;             // smallest time from a data crossing to the next sampling edge (s)
    double hold    = 0.0;             // smallest time from a sampling edge to the next data crossing (s)
    long   samples = 0;
};

// Sampling edges are the clock crossings of one direction inside [from, to].
// Each counts only where every data waveform crosses both before and after it.
SetupHold setup_hold(const std::vector<Waveform>& data, const Waveform& clock, bool falling,
                     double from, double to);

struct Duty {
    double high_minus_low = 0.0;      // mean high minus mean low half-period (s)
    double mean_high      = 0.0;
    double mean_low       = 0.0;
    long   high_count     = 0;
    long   low_count      = 0;
};

// Whole half-periods between crossings inside [from, to].
Duty measure_duty(const Waveform& clock, double from, double to);

}  // namespace measure
