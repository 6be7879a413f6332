// ============================================================================
// taps.cpp
// FFE tap table reader
// ============================================================================
#include "taps.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "waveform.hpp"

namespace measure {

std::vector<Tap> read_taps(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open tap table");

    std::vector<Tap>      taps;
    std::set<std::string> names;
    std::set<int>         delays;
    std::string           line;
    long                  number = 0;

    while (std::getline(input, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        line              = line.substr(0, line.find('#'));
        std::istringstream fields(line);
        Tap                tap;
        std::string        extra;
        if (!(fields >> tap.name))
            continue;
        if (!(fields >> tap.full_scale_ma >> tap.delay_ui) || (fields >> extra))
            throw MeasureError(where + ": expected name, full scale (mA) and delay (UI)");
        if (!std::isfinite(tap.full_scale_ma) || tap.full_scale_ma <= 0.0)
            throw MeasureError(where + ": full scale must be positive");
        if (!names.insert(tap.name).second)
            throw MeasureError(where + ": tap " + tap.name + " given twice");
        if (!delays.insert(tap.delay_ui).second)
            throw MeasureError(where + ": delay " + std::to_string(tap.delay_ui) + " given twice");
        taps.push_back(tap);
    }
    if (input.bad())
        throw MeasureError(path + ": read error");
    if (taps.empty())
        throw MeasureError(path + ": no taps");
    if (delays.count(0) == 0)
        throw MeasureError(path + ": no main cursor (delay 0)");
    return taps;
}

}  // namespace measure
