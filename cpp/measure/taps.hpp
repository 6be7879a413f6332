// ============================================================================
// taps.hpp
// FFE tap table: names, full scales and delays
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace measure {

struct Tap {
    std::string name;
    double      full_scale_ma = 0.0;
    int         delay_ui      = 0;
};

// One tap a line (name, full scale in mA, delay in UI), in driver port order;
// '#' starts a comment. Names are unique, full scales positive, delays
// distinct, and exactly one tap is the main cursor (delay 0).
std::vector<Tap> read_taps(const std::string& path);

}  // namespace measure
