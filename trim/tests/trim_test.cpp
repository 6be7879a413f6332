// ============================================================================
// trim_test.cpp
// Known-answer tests of the trim search around the logic
// ============================================================================
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "../bringup.hpp"
#include "../plant.hpp"
#include "../threshold.hpp"
#include "../../cpp/tests/check.hpp"

namespace {

using namespace check;

const auto fails = fails_with<trim::PlantError, measure::MeasureError>;

// ----------------------------------------------------------------------------
// Test plants
// ----------------------------------------------------------------------------

// Straight residual slope * (code - zero) over the whole range
trim::Plant line(double slope, double zero, double direct, double swapped, int top)
{
    return trim::Plant({{0, -slope * zero}, {top, slope * (top - zero)}}, direct, swapped, top);
}

trim::BringupResult duty_run(const trim::Plant& plant)
{
    return trim::run_bringup(plant, trim::ideal_plant(trim::offset_top_code));
}

trim::BringupResult offset_run(const trim::Plant& plant)
{
    return trim::run_bringup(trim::ideal_plant(trim::duty_top_code), plant);
}

// ----------------------------------------------------------------------------
// Plant
// ----------------------------------------------------------------------------

void test_plant(const std::string& cases)
{
    // Three points with unequal slopes: zero crossing at 50 + 10 / 2 = 55
    case_body("interpolated curve", [&] {
        trim::Plant plant({{0, -100.0}, {50, -10.0}, {127, 144.0}}, 0.0, 0.0, 127);
        report("r(25) is -55", std::fabs(plant.residual(25) + 55.0) < 1e-9,
               std::to_string(plant.residual(25)));
        report("r(60) is 10", std::fabs(plant.residual(60) - 10.0) < 1e-9,
               std::to_string(plant.residual(60)));
    });

    case_body("decision polarity in both chop states", [&] {
        trim::Plant plant = line(1.0, 10.0, 1.0, -1.0, 63);
        report("chop 0 at r = 0 with offset +1 decides 1", plant.decision(10, false), "");
        report("chop 1 at r = 0 with offset -1 decides 0", !plant.decision(10, true), "");
        report("chop 0 at r = -2 decides 0", !plant.decision(8, false), "");
        report("chop 1 at r = -2 decides 1", plant.decision(8, true), "");
    });

    case_body("curve file", [&] {
        std::vector<trim::CurvePoint> curve = trim::read_curve(cases + "/trim_curve_duty.txt");
        equal("five points", static_cast<long>(curve.size()), 5);
        equal("last code 127", curve.back().code, 127);
    });

    fails("garbled curve line", [&] { trim::read_curve(cases + "/trim_curve_bad.txt"); });
    fails("missing curve file", [&] { trim::read_curve(cases + "/no_such_curve.txt"); });
    fails("curve not reaching code 0", [&] {
        trim::Plant plant({{10, -1.0}, {127, 1.0}}, 0.0, 0.0, 127);
    });
    fails("curve codes not rising", [&] {
        trim::Plant plant({{0, -1.0}, {64, 0.0}, {64, 0.5}, {127, 1.0}}, 0.0, 0.0, 127);
    });
    fails("single point", [&] { trim::Plant plant({{0, -1.0}}, 0.0, 0.0, 127); });
    fails("offset not a number", [&] { line(1.0, 64.0, std::nan(""), 0.0, 127); });
}

// ----------------------------------------------------------------------------
// Searches through the logic
// ----------------------------------------------------------------------------

void test_search(const std::string& cases)
{
    // An offset inside the swap, equal in both chop states, cancels
    case_body("duty, offset inside the swap", [&] {
        trim::BringupResult result = duty_run(line(1.0, 80.3, 3.2, 3.2, 127));
        equal("ready without error", result.error_code, 0);
        equal("code 80", result.dcc_code, 80);
        equal("18 duty, 14 chain delay and 16 offset decisions", result.decisions, 48);
        equal("chain delay loop on its ideal plant, not at limit", result.chain_at_limit, false);
    });

    // Half an LSB a ps: a misread slope would move the code from 90
    case_body("duty, shallow curve", [&] {
        trim::BringupResult result = duty_run(line(0.5, 90.2, -2.0, -2.0, 127));
        equal("code 90", result.dcc_code, 90);
    });

    // The searches end where r = (offset_swapped - offset_direct) / 2
    case_body("duty, offset outside the swap in both orders", [&] {
        equal("direct +4, swapped -2 ends at r = -3", duty_run(line(1.0, 60.2, 4.0, -2.0, 127)).dcc_code, 57);
        equal("direct -2, swapped +4 ends at r = +3", duty_run(line(1.0, 60.2, -2.0, 4.0, 127)).dcc_code, 63);
    });

    case_body("duty, measured curve file", [&] {
        trim::Plant plant(trim::read_curve(cases + "/trim_curve_duty.txt"), 1.5, 1.5, 127);
        equal("code 55 where the curve crosses zero", duty_run(plant).dcc_code, 55);
    });

    case_body("offset loop", [&] {
        trim::BringupResult result = offset_run(line(0.57, 20.1, -0.8, 0.6, 63));
        equal("ready without error", result.error_code, 0);
        equal("code 21", result.ofs_code, 21);
        equal("duty code left at the ideal plant's 64", result.dcc_code, 64);
    });

    // At limit is a flag: the loop keeps its end code and bring-up goes on
    case_body("duty residual beyond the range", [&] {
        trim::BringupResult result = duty_run(line(1.0, -200.0, 0.0, 0.0, 127));
        equal("ready without error", result.error_code, 0);
        equal("duty at-limit flag", result.duty_at_limit, true);
        equal("offset at-limit flag clear", result.ofs_at_limit, false);
        equal("code 0", result.dcc_code, 0);
    });

    case_body("duty curve falling with the code", [&] {
        trim::BringupResult result = duty_run(line(-1.0, 64.0, 0.5, 0.5, 127));
        equal("duty detector error 2", result.error_code, 2);
    });

    case_body("offset residual beyond the range", [&] {
        trim::BringupResult result = offset_run(line(1.0, 100.0, 0.0, 0.0, 63));
        equal("ready without error", result.error_code, 0);
        equal("offset at-limit flag", result.ofs_at_limit, true);
        equal("duty at-limit flag clear", result.duty_at_limit, false);
        equal("code 63", result.ofs_code, 63);
    });

    // Residual under the detector offset at the top code, inside the range
    case_body("offset, residual smaller than the detector offset at the top code", [&] {
        trim::BringupResult result = offset_run(line(1.0, 61.7, 3.5, 3.5, 63));
        equal("ready without error", result.error_code, 0);
        equal("offset at-limit flag", result.ofs_at_limit, true);
        equal("code 61", result.ofs_code, 61);
    });
}

// ----------------------------------------------------------------------------
// Decision threshold
// ----------------------------------------------------------------------------

// A 625 MHz clock with 40 ps edges; the input ramps from -8 to +8 over 32
// periods, 0.5 a period, from 1.6 ns and back down over the next 32. The
// comparator decides on the input lag seconds before each rising edge and
// its output changes 100 ps later.
struct Ramp {
    measure::Waveform input, clock, decision;
    double up_from, up_to, down_from, down_to;
};

Ramp ramp(double threshold, int polarity, double lag)
{
    const double period = 1.6e-9, start = 1.6e-9, span = 32 * period, edge = 40e-12;
    auto level = [&](double t) {
        if (t < start) return -8.0;
        if (t < start + span) return -8.0 + 16.0 * (t - start) / span;
        if (t < start + 2 * span) return 8.0 - 16.0 * (t - start - span) / span;
        return -8.0;
    };

    Ramp   result;
    double end   = start + 2 * span + 2 * period;
    bool   state = false;
    for (double t = 0.0; t <= end; t += 5e-12) {
        double phase = std::fmod(t, period);
        double clock = phase < edge ? phase / edge : phase < period / 2 ? 1.0
                     : phase < period / 2 + edge ? 1.0 - (phase - period / 2) / edge : 0.0;
        if (phase >= 100e-12 && phase < 105e-12) {
            double seen = level(t - phase - lag) - threshold;
            state       = polarity > 0 ? seen > 0.0 : seen < 0.0;
        }
        result.input.time.push_back(t);
        result.input.value.push_back(level(t));
        result.clock.time.push_back(t);
        result.clock.value.push_back(1.2 * clock);
        result.decision.time.push_back(t);
        result.decision.value.push_back(state ? 1.2 : 0.0);
    }
    result.up_from   = start;
    result.up_to     = start + span - 1e-12;
    result.down_from = start + span;
    result.down_to   = start + 2 * span - 1e-12;
    return result;
}

trim::Threshold measure_ramp(const Ramp& r)
{
    auto up   = trim::decisions(r.input, r.clock, r.decision, 0.6, r.up_from, r.up_to);
    auto down = trim::decisions(r.input, r.clock, r.decision, 0.6, r.down_from, r.down_to);
    return trim::ramp_threshold(up, down);
}

void test_threshold(const std::string& cases)
{
    // Half a step of 0.5 either side of the true threshold at most
    case_body("threshold +2.3, no lag", [&] {
        trim::Threshold t = measure_ramp(ramp(2.3, 1, 0.0));
        near("threshold 2.3", t.level, 2.3, 0.25);
        equal("polarity +1", t.polarity, 1);
        equal("64 decisions", t.count, 64);
    });

    // 4 ns of lag at 0.3125 a ns moves each ramp by 1.25, the mean stays
    case_body("threshold -2.3 with lag", [&] {
        trim::Threshold t = measure_ramp(ramp(-2.3, 1, 4e-9));
        near("threshold -2.3", t.level, -2.3, 0.25);
        near("hysteresis 1.25", t.hysteresis, 1.25, 0.3);
    });

    case_body("inverted comparator", [&] {
        trim::Threshold t = measure_ramp(ramp(2.3, -1, 0.0));
        near("threshold 2.3", t.level, 2.3, 0.25);
        equal("polarity -1", t.polarity, -1);
    });

    fails("threshold beyond the ramp", [&] { measure_ramp(ramp(9.0, 1, 0.0)); });

    // Two decisions flipped near the threshold (inputs 1.5 and 3.0) keep it
    // between the first and last change
    case_body("decision toggling near the threshold", [&] {
        Ramp r = ramp(2.3, 1, 0.0);
        for (size_t i = 0; i < r.decision.value.size(); ++i) {
            double t = r.decision.time[i];
            if ((t > 39.0e-9 && t < 40.6e-9) || (t > 42.2e-9 && t < 43.8e-9))
                r.decision.value[i] = 1.2 - r.decision.value[i];
        }
        trim::Threshold t = measure_ramp(r);
        near("threshold within the toggling span", t.level, 2.3, 0.8);
    });

    fails("decision toggling over the whole ramp", [&] {
        Ramp r = ramp(2.3, 1, 0.0);
        for (size_t i = 0; i < r.decision.value.size(); ++i)
            if (r.decision.time[i] > 5e-9 && r.decision.time[i] < 8.2e-9)
                r.decision.value[i] = 1.2;
        measure_ramp(r);
    });

    fails("up window on the falling ramp", [&] {
        Ramp r = ramp(2.3, 1, 0.0);
        auto down = trim::decisions(r.input, r.clock, r.decision, 0.6, r.down_from, r.down_to);
        trim::ramp_threshold(down, down);
    });

    fails("garbled wave file", [&] { measure::read_wrdata(cases + "/wave_garbled.txt"); });
}

}  // namespace

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    test_plant(cases);
    test_search(cases);
    test_threshold(cases);

    return check::summary();
}
