// ============================================================================
// tapdac.cpp
// Tap weight linearity from a DC state sweep
// ============================================================================
#include <cmath>
#include <cstdio>
#include <exception>

#include "../measure/dac.hpp"
#include "../measure/taps.hpp"
#include "options.hpp"

namespace {

const char* usage =
    "usage: tapdac --taps FILE --sweep FILE [--codes N]\n"
    "\n"
    "  --taps FILE     tap table (name, full scale in mA, delay in UI), driver port order\n"
    "  --sweep FILE    wrdata file of a DC sweep: state, tap current (A); state\n"
    "                  t * codes + c holds tap t at code c and every other tap at 0\n"
    "  --codes N       codes per tap (default 32)\n"
    "\n"
    "dnl_lsb and inl_lsb are the largest magnitudes over every tap, against each\n"
    "tap's end-point LSB. monotonic is 1 when every step of every tap rises.\n"
    "Exit status: 0 measured, 1 measurement error, 2 usage error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"taps", "sweep", "codes"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        long codes = options.has("codes") ? options.integer("codes") : 32;
        if (codes < 2 || codes > 4096)
            throw tools::UsageError("--codes must be 2 to 4096");

        std::vector<measure::Tap> taps   = measure::read_taps(options.text("taps"));
        std::vector<double>       levels = measure::read_state_sweep(
            options.text("sweep"), codes * static_cast<long>(taps.size()));

        // linearity of each tap
        std::vector<measure::DacLinearity> dacs;
        for (size_t t = 0; t < taps.size(); ++t) {
            auto first = levels.begin() + static_cast<long>(t) * codes;
            dacs.push_back(measure::dac_linearity(std::vector<double>(first, first + codes)));
        }

        // worst over the taps
        size_t worst     = measure::worst_dnl(dacs);
        bool   monotonic = true;
        double inl       = 0.0;
        for (const measure::DacLinearity& dac : dacs) {
            monotonic = monotonic && dac.monotonic;
            inl       = std::fmax(inl, std::fabs(dac.inl_worst));
        }

        std::printf("dnl_lsb = %.4f\n", std::fabs(dacs[worst].dnl_worst));
        std::printf("monotonic = %d\n", monotonic ? 1 : 0);
        std::printf("inl_lsb = %.4f\n", inl);
        std::printf("dnl_worst_tap = %zu\n", worst);
        std::printf("dnl_worst_code = %d\n", dacs[worst].dnl_code);
        for (size_t t = 0; t < taps.size(); ++t) {
            const measure::DacLinearity& dac  = dacs[t];
            const char*                  name = taps[t].name.c_str();
            double full_scale_ma              = dac.lsb * (codes - 1) * 1e3;
            std::printf("%s_lsb_ua = %.3f\n", name, dac.lsb * 1e6);
            std::printf("%s_full_scale_error_pct = %.3f\n", name,
                        (full_scale_ma / taps[t].full_scale_ma - 1.0) * 100.0);
            std::printf("%s_dnl_lsb = %.4f\n", name, dac.dnl_worst);
            std::printf("%s_inl_lsb = %.4f\n", name, dac.inl_worst);
        }
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "tapdac: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tapdac: error: %s\n", error.what());
        return 1;
    }
}
