// ============================================================================
// trim_search.cpp
// Trim code of one loop from its measured plant
// ============================================================================
#include <cstdio>
#include <exception>
#include <string>

#include "../cpp/tools/options.hpp"
#include "bringup.hpp"

namespace {

const char* usage =
    "usage: trim_search --loop duty|offset --curve FILE --offset-direct X --offset-swapped Y\n"
    "\n"
    "  --loop            loop that the plant belongs to; the other loop gets an ideal plant\n"
    "  --curve FILE      lines 'code residual' from code 0 to the top code, residual rising\n"
    "  --offset-direct   detector offset with chop = 0, in the residual's unit\n"
    "  --offset-swapped  detector offset with chop = 1, in the residual's unit\n"
    "\n"
    "Runs glowtap_ctrl (Verilated) from reset through bring-up. With chop = 0 the\n"
    "detector decides 1 when r + offset_direct > 0, with chop = 1 when\n"
    "offset_swapped - r > 0. Prints the loop's code, the error code, its at-limit\n"
    "flag, the clocks to ready and the number of decisions.\n"
    "Exit status: 0 ready, 1 error or no ready, 2 usage or input error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"loop", "curve", "offset-direct", "offset-swapped"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }

        std::string loop = options.text("loop");
        if (loop != "duty" && loop != "offset")
            throw tools::UsageError("--loop must be duty or offset");
        bool duty = loop == "duty";
        int  top  = duty ? trim::duty_top_code : trim::offset_top_code;

        trim::Plant measured(trim::read_curve(options.text("curve")), options.number("offset-direct"),
                             options.number("offset-swapped"), top);
        trim::Plant other = trim::ideal_plant(duty ? trim::offset_top_code : trim::duty_top_code);

        trim::BringupResult result = duty ? trim::run_bringup(measured, other)
                                          : trim::run_bringup(other, measured);

        std::printf("code = %d\n", duty ? result.dcc_code : result.ofs_code);
        std::printf("error_code = %d\n", result.error_code);
        std::printf("at_limit = %d\n", duty ? result.duty_at_limit : result.ofs_at_limit);
        std::printf("ready_clocks = %ld\n", result.clocks);
        std::printf("decisions = %ld\n", result.decisions);
        if (!result.ready) {
            std::fprintf(stderr, "trim_search: bring-up ended with error code %d after %ld clocks\n",
                         result.error_code, result.clocks);
            return 1;
        }
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "trim_search: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "trim_search: error: %s\n", error.what());
        return 2;
    }
}
