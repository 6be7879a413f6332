// ============================================================================
// edgemargin.cpp
// Smallest distance from tap mux input edges to select edges
// ============================================================================
#include <cstdio>
#include <exception>

#include "../measure/edges.hpp"
#include "options.hpp"

namespace {

const char* usage =
    "usage: edgemargin --clock FILE --data FILE [--data FILE ...] --from SECONDS --to SECONDS\n"
    "\n"
    "  --clock FILE        ngspice wrdata file of the select clock, two columns\n"
    "                      (time, vp-vn) or four (time, vp, time, vn)\n"
    "  --data FILE         one tap mux input in the same format; may repeat\n"
    "  --from, --to        window in seconds for the data crossings\n"
    "\n"
    "Prints the smallest |t_data - t_clock| over every data crossing (differential\n"
    "zero) inside the window against its nearest clock crossing, in ps. Every data\n"
    "input must cross inside the window.\n"
    "Exit status: 0 measured, 1 measurement error, 2 usage error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"clock", "data", "from", "to"}, {"data"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }

        double from = options.number("from");
        double to   = options.number("to");

        measure::Waveform              clock = measure::read_differential(options.text("clock"));
        std::vector<measure::Waveform> data;
        for (const std::string& path : options.all("data")) {
            data.push_back(measure::read_differential(path));
            measure::check_window(data.back(), from, to, path);
            if (measure::crossings(data.back(), from, to).empty())
                throw measure::MeasureError(path + ": no crossing inside the window");
        }

        measure::EdgeMargin margin = measure::edge_margin(data, clock, from, to);
        std::printf("mux_margin_ps = %.2f\n", margin.margin * 1e12);
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "edgemargin: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "edgemargin: error: %s\n", error.what());
        return 1;
    }
}
