// ============================================================================
// lanecheck.cpp
// Far-end eye and bit check of a lane waveform
// ============================================================================
#include <cstdio>
#include <exception>

#include "../measure/eye.hpp"
#include "options.hpp"

namespace {

const char* usage =
    "usage: lanecheck --wave FILE --bits FILE --ui SECONDS --from SECONDS --to SECONDS\n"
    "                 [--max-latency N]\n"
    "\n"
    "  --wave FILE         ngspice wrdata file of the far-end waveform, either two\n"
    "                      columns (time, v(rxp)-v(rxn)) or four columns\n"
    "                      (time, v(rxp), time, v(rxn)); wr_vecnames must be unset\n"
    "  --bits FILE         sent bits, '0' and '1' on one line or one a line\n"
    "  --ui SECONDS        unit interval (100e-12 at 10 Gb/s)\n"
    "  --from, --to        measurement window in seconds\n"
    "  --max-latency N     latencies 0..N UI are searched (default 256)\n"
    "\n"
    "A bit is 1 when v > 0. Stream bit 0 is sampled at latency_ui * ui + eye_phase_ps\n"
    "after time 0. eye_width_ui is the open region around the best phase and\n"
    "eye_height_mv the opening at its centre (negative when the eye is closed).\n"
    "Exit status: 0 measured, 1 measurement error, 2 usage error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"wave", "bits", "ui", "from", "to", "max-latency"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }

        measure::LaneSettings settings;
        settings.ui   = options.number("ui");
        settings.from = options.number("from");
        settings.to   = options.number("to");
        if (options.has("max-latency"))
            settings.max_latency = static_cast<int>(options.integer("max-latency"));
        if (settings.max_latency < 0 || settings.max_latency > 100000)
            throw tools::UsageError("--max-latency must be 0 to 100000");
        settings.phase_step = settings.ui / 100;

        measure::Waveform   wave = measure::read_differential(options.text("wave"));
        std::vector<int>    bits = measure::read_bits(options.text("bits"));
        measure::LaneResult lane = measure::check_lane(wave, bits, settings);

        std::printf("bits_checked = %ld\n", lane.check.checked);
        std::printf("bit_errors = %ld\n", lane.check.errors);
        std::printf("eye_height_mv = %.3f\n", lane.eye.height * 1e3);
        std::printf("eye_width_ui = %.4f\n", lane.eye.width_ui);
        std::printf("latency_ui = %d\n", lane.check.latency);
        std::printf("eye_phase_ps = %.2f\n", lane.check.phase * 1e12);
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "lanecheck: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "lanecheck: error: %s\n", error.what());
        return 1;
    }
}
