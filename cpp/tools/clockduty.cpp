// ============================================================================
// clockduty.cpp
// High minus low half-period of a differential clock
// ============================================================================
#include <cstdio>
#include <exception>

#include "../measure/edges.hpp"
#include "options.hpp"

namespace {

const char* usage =
    "usage: clockduty --wave FILE --from SECONDS --to SECONDS\n"
    "\n"
    "  --wave FILE         ngspice wrdata file, two columns (time, vp-vn) or\n"
    "                      four (time, vp, time, vn)\n"
    "  --from, --to        window in seconds\n"
    "\n"
    "Prints the mean high minus the mean low half-period between zero crossings\n"
    "inside the window in ps, and the count of each.\n"
    "Exit status: 0 measured, 1 measurement error, 2 usage error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"wave", "from", "to"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }

        measure::Waveform wave = measure::read_differential(options.text("wave"));
        measure::Duty     duty = measure::measure_duty(wave, options.number("from"), options.number("to"));
        std::printf("high_minus_low_ps = %.4f\n", duty.high_minus_low * 1e12);
        std::printf("mean_high_ps = %.4f\n", duty.mean_high * 1e12);
        std::printf("high_count = %ld\n", duty.high_count);
        std::printf("low_count = %ld\n", duty.low_count);
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "clockduty: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "clockduty: error: %s\n", error.what());
        return 1;
    }
}
