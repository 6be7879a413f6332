// ============================================================================
// tapdac.cpp
// Tap weight linearity from a paired state sweep
// ============================================================================
#include <cmath>
#include <cstdio>
#include <exception>

#include "../measure/dac.hpp"
#include "../measure/taps.hpp"
#include "../measure/waveform.hpp"
#include "options.hpp"

namespace {

const char* usage =
    "usage: tapdac --taps FILE --positive FILE --negative FILE --supply FILE [--codes N]\n"
    "\n"
    "  --taps FILE       tap table (name, full scale in mA, delay in UI), driver port order\n"
    "  --positive FILE   state and drop below the supply at txp (V), one state a line;\n"
    "                    state p * codes + c holds taps 2p and 2p + 1 at code c and\n"
    "                    every other tap at 0, with tap 2p steered to txp\n"
    "  --negative FILE   the same at txn, where tap 2p + 1 is steered\n"
    "  --supply FILE     the same for the driver's supply current (A)\n"
    "  --codes N         codes per tap (default 32)\n"
    "\n"
    "dnl_lsb and inl_lsb are the largest magnitudes over every tap, against each\n"
    "tap's end-point LSB. monotonic is 1 when every step of every tap rises.\n"
    "The LSB in uA is the drop's LSB over the output resistance, which is the\n"
    "full-scale drop of both outputs over that of the supply current.\n"
    "Exit status: 0 measured, 1 measurement error, 2 usage error.\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        tools::Options options(argc, argv, {"taps", "positive", "negative", "supply", "codes"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        long codes = options.has("codes") ? options.integer("codes") : 32;
        if (codes < 2 || codes > 4096)
            throw tools::UsageError("--codes must be 2 to 4096");

        std::vector<measure::Tap> taps = measure::read_taps(options.text("taps"));
        if (taps.size() % 2 != 0)
            throw measure::MeasureError("the tap table holds an odd number of taps");
        long                states   = codes * static_cast<long>(taps.size() / 2);
        std::vector<double> positive = measure::read_state_sweep(options.text("positive"), states);
        std::vector<double> negative = measure::read_state_sweep(options.text("negative"), states);
        std::vector<double> supply   = measure::read_state_sweep(options.text("supply"), states);

        // linearity of each tap
        std::vector<std::vector<double>> levels = measure::paired_levels(positive, negative, codes);
        double resistance = measure::output_resistance(positive, negative, supply, codes);
        std::vector<measure::DacLinearity> dacs;
        for (const std::vector<double>& tap : levels)
            dacs.push_back(measure::dac_linearity(tap));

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
        std::printf("output_resistance_ohm = %.3f\n", resistance);
        for (size_t t = 0; t < taps.size(); ++t) {
            const measure::DacLinearity& dac  = dacs[t];
            const char*                  name = taps[t].name.c_str();
            double lsb                        = dac.lsb / resistance;
            double full_scale_ma              = lsb * (codes - 1) * 1e3;
            std::printf("%s_lsb_ua = %.3f\n", name, lsb * 1e6);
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
