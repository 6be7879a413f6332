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

namespace {

// ----------------------------------------------------------------------------
// Runner
// ----------------------------------------------------------------------------

int passed = 0;
int failed = 0;

void report(const std::string& name, bool ok, const std::string& detail)
{
    std::printf("%s  %s  %s\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
    (ok ? passed : failed)++;
}

void equal(const std::string& name, long value, long expected)
{
    report(name, value == expected,
           "got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void case_body(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& error) {
        report(name, false, std::string("unexpected error: ") + error.what());
    }
}

void fails(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
        report(name, false, "no error raised");
    } catch (const trim::PlantError& error) {
        report(name, true, std::string("error: ") + error.what());
    } catch (const std::exception& error) {
        report(name, false, std::string("wrong error type: ") + error.what());
    }
}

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
        equal("18 duty and 16 offset decisions", result.decisions, 34);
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

    case_body("duty residual beyond the range", [&] {
        trim::BringupResult result = duty_run(line(1.0, -200.0, 0.0, 0.0, 127));
        equal("duty at limit, error 3", result.error_code, 3);
    });

    case_body("duty curve falling with the code", [&] {
        trim::BringupResult result = duty_run(line(-1.0, 64.0, 0.5, 0.5, 127));
        equal("duty detector error 2", result.error_code, 2);
    });

    case_body("offset residual beyond the range", [&] {
        trim::BringupResult result = offset_run(line(1.0, 100.0, 0.0, 0.0, 63));
        equal("offset at limit, error 6", result.error_code, 6);
    });
}

}  // namespace

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases";

    test_plant(cases);
    test_search(cases);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
