// ============================================================================
// setuphold.cpp
// Setup and hold of data against a sampling clock
// ============================================================================
#include <cstdio>
#include <exception>
#include <string>

#include "../measure/edges.hpp"
#include "options.hpp"

namespace {

const char* usage =
    "usage: setuphold --clock FILE --data FILE [--data FILE ...] --edge rise|fall\n"
    "                 --from SECONDS --to SECONDS [--name PREFIX]\n"
    "\n"
    "  --clock FILE        ngspice wrdata file of the sampling clock, two columns\n"
    "                      (time, vp-vn) or four (time, vp, time, vn)\n"
    "  --data FILE         one data input in the same format; may repeat\n"
    "  --edge rise|fall    direction of the sampling crossings\n"
    "  --from, --to        window in seconds for the sampling edges\n"
    "  --name PREFIX       figure prefix, default 'retime'\n"
    "\n"
    "Prints PREFIX_setup_ps and PREFIX_hold_ps, the smallest times from a data\n"
    "crossing to the next sampling edge and from a sampling edge to the next data\n"
    "crossing, over every sampling edge in the window.\n"
    "Exit status: 0 measured, 1 measurement error, 2 usage error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"clock", "data", "edge", "from", "to", "name"},
                               {"data"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }

        std::string edge = options.text("edge");
        if (edge != "rise" && edge != "fall")
            throw tools::UsageError("--edge takes rise or fall");
        std::string prefix = options.has("name") ? options.text("name") : "retime";
        double      from   = options.number("from");
        double      to     = options.number("to");

        measure::Waveform              clock = measure::read_differential(options.text("clock"));
        std::vector<measure::Waveform> data;
        for (const std::string& path : options.all("data"))
            data.push_back(measure::read_differential(path));

        measure::SetupHold timing = measure::setup_hold(data, clock, edge == "fall", from, to);
        std::printf("%s_setup_ps = %.2f\n", prefix.c_str(), timing.setup * 1e12);
        std::printf("%s_hold_ps = %.2f\n", prefix.c_str(), timing.hold * 1e12);
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "setuphold: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "setuphold: error: %s\n", error.what());
        return 1;
    }
}
