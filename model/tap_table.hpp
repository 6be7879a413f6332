// ============================================================================
// tap_table.hpp
// FFE tap names, full scales and delays
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace model {

constexpr int tap_count  = 6;
constexpr int tap_levels = 31;        // largest 5-bit magnitude

struct Tap {
    std::string name;
    double      full_scale_ma = 0.0;
    int         delay_ui      = 0;    // -1 for the pre-cursor, 0 for the main cursor
};

// Six rows of name, full scale (mA) and delay (UI), in driver port order.
std::vector<Tap> read_tap_table(const std::string& path);

}  // namespace model
