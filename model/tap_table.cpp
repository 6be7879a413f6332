// ============================================================================
// tap_table.cpp
// FFE tap names, full scales and delays
// ============================================================================
#include "tap_table.hpp"

#include <fstream>
#include <sstream>

#include "../cpp/measure/waveform.hpp"

namespace model {

std::vector<Tap> read_tap_table(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw measure::MeasureError(path + ": cannot open tap table");

    std::vector<Tap> taps;
    std::string      line;
    long             number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string text = line.substr(0, line.find('#'));
        std::istringstream stream(text);
        Tap tap;
        if (!(stream >> tap.name))
            continue;
        std::string rest;
        if (!(stream >> tap.full_scale_ma >> tap.delay_ui) || (stream >> rest) ||
            !(tap.full_scale_ma > 0.0))
            throw measure::MeasureError(path + ":" + std::to_string(number) +
                                        ": expected name, full scale (mA) and delay (UI)");
        for (const Tap& other : taps)
            if (other.name == tap.name || other.delay_ui == tap.delay_ui)
                throw measure::MeasureError(path + ":" + std::to_string(number) +
                                            ": tap name or delay repeated");
        taps.push_back(tap);
    }
    if (static_cast<int>(taps.size()) != tap_count)
        throw measure::MeasureError(path + ": " + std::to_string(taps.size()) +
                                    " taps where the driver has " + std::to_string(tap_count));
    return taps;
}

}  // namespace model
