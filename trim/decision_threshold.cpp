// ============================================================================
// decision_threshold.cpp
// Comparator threshold from an up and a down ramp
// ============================================================================
#include <cstdio>
#include <exception>

#include "../cpp/tools/options.hpp"
#include "threshold.hpp"

namespace {

const char* usage =
    "usage: decision_threshold --wave FILE --level V --up-from T --up-to T --down-from T --down-to T\n"
    "\n"
    "  --wave FILE   ngspice wrdata file of three vectors: input, clock, decision\n"
    "  --level V     logic threshold of the clock and the decision\n"
    "  --up-from, --up-to, --down-from, --down-to\n"
    "                windows of the rising and falling input ramps, in seconds\n"
    "\n"
    "Each rising clock crossing inside a window takes the input there and the\n"
    "decision at the next falling clock crossing. Each ramp must change its\n"
    "decision exactly once. Prints the mean threshold of the two ramps in the\n"
    "input's unit, half their difference, the polarity and the decision count.\n"
    "Exit status: 0 measured, 1 measurement error, 2 usage error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv,
                               {"wave", "level", "up-from", "up-to", "down-from", "down-to"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }

        std::vector<measure::Waveform> waves = measure::read_wrdata(options.text("wave"));
        if (waves.size() != 3)
            throw measure::MeasureError(options.text("wave") + ": expected three vectors");
        double level = options.number("level");

        auto up   = trim::decisions(waves[0], waves[1], waves[2], level, options.number("up-from"),
                                    options.number("up-to"));
        auto down = trim::decisions(waves[0], waves[1], waves[2], level, options.number("down-from"),
                                    options.number("down-to"));
        trim::Threshold threshold = trim::ramp_threshold(up, down);

        std::printf("threshold = %.6g\n", threshold.level);
        std::printf("hysteresis = %.6g\n", threshold.hysteresis);
        std::printf("polarity = %d\n", threshold.polarity);
        std::printf("decisions = %ld\n", threshold.count);
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "decision_threshold: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "decision_threshold: error: %s\n", error.what());
        return 1;
    }
}
