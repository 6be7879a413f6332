// ============================================================================
// logic_bench.cpp
// Self-checking bench of the control logic around the model plant
// ============================================================================
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "harness.hpp"

using namespace model;

namespace {

// ----------------------------------------------------------------------------
// Cases and expectations
// ----------------------------------------------------------------------------

struct Case {
    std::string name;
    int         preset            = 1;
    std::string action;
    std::string fault;
    double      bench_duty_ps     = 0.0;
    double      duty_detector_mv  = 0.0;
    double      chain_shift_ps    = 0.0;
    double      chain_detector_mv = 0.0;
    double      untrimmed_mv      = 0.0;
    double      offset_detector_mv = 0.0;
    int         expect_error      = 0;
    std::string expect_at_limit;
};

// Reset presets, (sign, magnitude) of pre, main and post1 to post4
const int reset_preset[2][6][2] = {
    {{1, 2}, {0, 31}, {1, 6}, {1, 2}, {1, 1}, {1, 1}},
    {{1, 11}, {0, 23}, {1, 16}, {0, 0}, {1, 1}, {1, 2}},
};

constexpr int    error_duty_detector   = 2;
constexpr int    error_duty_timeout    = 4;
constexpr int    error_chain_detector  = 8;
constexpr int    error_chain_timeout   = 10;
constexpr int    error_offset_detector = 5;
constexpr int    error_offset_timeout  = 7;
constexpr int    state_ready           = 5;
constexpr double bringup_limit_us      = 20.0;
constexpr double run_limit_us          = 40.0;
constexpr int    traffic_clocks        = 32;
constexpr double settle_ns             = 25.0;   // sense filter, from a traffic level to 1100
constexpr double clock_end_ns          = 4.8;    // Harness::clock ends 4.8 ns after the rising edge

std::vector<Case> read_cases(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw measure::MeasureError(path + ": cannot open");
    std::vector<Case> cases;
    std::string       line;
    long              number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream stream(line.substr(0, line.find('#')));
        Case               item;
        if (!(stream >> item.name))
            continue;
        std::string rest;
        if (!(stream >> item.preset >> item.action >> item.fault >> item.bench_duty_ps >>
              item.duty_detector_mv >> item.chain_shift_ps >> item.chain_detector_mv >>
              item.untrimmed_mv >> item.offset_detector_mv >> item.expect_error >> item.expect_at_limit) ||
            (stream >> rest) || item.preset < 0 || item.preset > 1 ||
            (item.expect_at_limit != "none" && item.expect_at_limit != "duty" &&
             item.expect_at_limit != "chain" && item.expect_at_limit != "offset"))
            throw measure::MeasureError(path + ":" + std::to_string(number) + ": garbled case line");
        cases.push_back(item);
    }
    if (cases.empty())
        throw measure::MeasureError(path + ": no cases");
    return cases;
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

int failures = 0;
int checks   = 0;

void check(const Case& item, const std::string& what, bool ok, const std::string& detail)
{
    ++checks;
    if (!ok)
        ++failures;
    std::printf("%s  %-28s %s (%s)\n", ok ? "pass" : "MISS", item.name.c_str(), what.c_str(),
                detail.c_str());
}

std::string text(const char* pattern, double a, double b = 0.0)
{
    char buffer[200];
    std::snprintf(buffer, sizeof buffer, pattern, a, b);
    return buffer;
}

// Distance of the residual's zero beyond the end codes, 0 inside the range
template <typename Residual>
double shortfall(const TrimCurve& curve, Residual residual)
{
    const double low = residual(0), high = residual(curve.top_code());
    return low > 0.0 ? low : high < 0.0 ? -high : 0.0;
}

bool taps_equal(const Harness& logic, int preset)
{
    for (int k = 0; k < tap_count; ++k) {
        int sign      = (logic.tap_sign() >> k) & 1;
        int magnitude = (logic.tap_mag() >> (5 * k)) & 0x1f;
        if (sign != reset_preset[preset][k][0] || magnitude != reset_preset[preset][k][1])
            return false;
    }
    return true;
}

// ----------------------------------------------------------------------------
// One case
// ----------------------------------------------------------------------------

struct Plant {
    TrimCurve                     dcc;
    TrimCurve                     chain;
    TrimCurve                     offset;
    std::map<std::string, double> values;
    std::vector<Tap>              taps;
    std::string                   path;

    double value(const char* name) const { return value_of(values, name, path); }
};

void run_case(const Case& item, const Plant& plant, uint64_t seed)
{
    DetectorFault duty_fault, chain_fault, offset_fault;
    if (item.fault == "duty_stuck_1")
        duty_fault.stuck_decision = 1;
    else if (item.fault == "chain_stuck_1")
        chain_fault.stuck_decision = 1;
    else if (item.fault == "chain_valid_never")
        chain_fault.never_valid = true;
    else if (item.fault == "duty_swap_ignored")
        duty_fault.swap_ignored = true;
    else if (item.fault == "offset_swap_ignored")
        offset_fault.swap_ignored = true;
    else if (item.fault == "duty_valid_never")
        duty_fault.never_valid = true;
    else if (item.fault == "offset_valid_never")
        offset_fault.never_valid = true;
    else if (item.fault != "none" && item.fault != "bias_never")
        throw measure::MeasureError("case " + item.name + ": unknown fault " + item.fault);
    const bool preset_change = item.action == "preset_change" || item.action == "preset_change_ones" ||
                               item.action == "preset_change_zeros";
    if (item.action != "none" && item.action != "illegal_preset" && !preset_change &&
        item.action != "prbs" && item.action != "restart")
        throw measure::MeasureError("case " + item.name + ": unknown action " + item.action);

    const double noise       = plant.value("comparator_noise_mv");
    const double pipeline_ns = plant.value("pipeline_ns");
    Analog analog{
        DutyPlant(plant.dcc, item.bench_duty_ps),
        ChainPlant(plant.chain, item.chain_shift_ps),
        OffsetPlant(plant.offset, item.untrimmed_mv),
        SensePath(plant.value("duty_gain_mv_per_ps"), item.duty_detector_mv, 0.0,
                  plant.value("filter_tau_ns"), noise, seed),
        SensePath(plant.value("chain_gain_mv_per_ps"), item.chain_detector_mv, 0.0,
                  plant.value("filter_tau_ns"), noise, seed + 1000),
        SensePath(plant.value("offset_gain"), item.offset_detector_mv, 0.0, plant.value("filter_tau_ns"),
                  noise, seed + 1),
        BiasMonitor(plant.value("bias_settle_us"), item.fault == "bias_never"),
        plant.value("data_swing_mv"),
        plant.value("data_current_ma"),
        pipeline_ns,
        StrongArm(),
        StrongArm(),
    };
    analog.duty_path.set_fault(duty_fault);
    analog.chain_path.set_fault(chain_fault);
    analog.offset_path.set_fault(offset_fault);

    // One LSB, plus three sigma of the StrongARM noise referred to the residual
    const double duty_tolerance   = plant.dcc.largest_step() + 3 * noise / plant.value("duty_gain_mv_per_ps");
    const double chain_tolerance  = plant.chain.largest_step() + 3 * noise / plant.value("chain_gain_mv_per_ps");
    const double offset_tolerance = plant.offset.largest_step() + 3 * noise / plant.value("offset_gain");

    // bring-up from reset
    Harness logic(analog, plant.taps);
    logic.power_up(4);
    const double released = logic.time_us();

    // The register file leaves reset two clocks after rst_n, through its synchroniser
    logic.clock(4);
    if (item.preset == 0)
        logic.write(ctrl_register, 0);
    while (!logic.ready() && logic.error_code() == 0 && logic.time_us() - released < run_limit_us)
        logic.clock();
    const double bringup = logic.time_us() - released;
    Status       status  = logic.status();

    check(item, "error code", status.error_code == item.expect_error,
          text("%.0f, expected %.0f", status.error_code, item.expect_error));

    const double duty_residual   = analog.duty.even_minus_odd_ps(logic.dcc_code());
    const double chain_residual  = analog.chain.residual_ps(logic.chain_code());
    const double offset_residual = analog.offset.offset_mv(logic.ofs_code());

    // A residual beyond the range leaves at least its distance from the
    // nearer end code, which a loop at its limit keeps
    const double duty_allowed   = duty_tolerance + shortfall(analog.duty.curve(), [&](int code) {
                                      return analog.duty.residual_ps(code); });
    const double chain_allowed  = chain_tolerance + shortfall(analog.chain.curve(), [&](int code) {
                                      return analog.chain.residual_ps(code); });
    const double offset_allowed = offset_tolerance + shortfall(analog.offset.curve(), [&](int code) {
                                      return analog.offset.residual_mv(code); });

    if (item.expect_error == 0) {
        check(item, "ready within 20 us", status.ready && status.state == state_ready &&
              bringup <= bringup_limit_us, text("state %.0f at %.3f us", status.state, bringup));
        check(item, "duty trimmed", std::fabs(duty_residual) <= duty_allowed,
              text("%.3f ps at code %.0f", duty_residual, logic.dcc_code()));
        check(item, "change near mid-way", std::fabs(chain_residual) <= chain_allowed,
              text("%.3f ps from mid-way at code %.0f", chain_residual, logic.chain_code()));
        check(item, "offset trimmed", std::fabs(offset_residual) <= offset_allowed,
              text("%.3f mV at code %.0f", offset_residual, logic.ofs_code()));
        check(item, "preset on the taps", taps_equal(logic, item.preset),
              text("sign bits %.0f, magnitude bits %.0f", logic.tap_sign(), logic.tap_mag()));
    }
    check(item, "at-limit flags",
          status.duty_at_limit == (item.expect_at_limit == "duty") &&
              status.chain_at_limit == (item.expect_at_limit == "chain") &&
              status.ofs_at_limit == (item.expect_at_limit == "offset"),
          text("duty %.0f, chain %.0f", status.duty_at_limit, status.chain_at_limit) +
              text(", offset %.0f", status.ofs_at_limit) + ", expected " + item.expect_at_limit);
    const bool chain_error = item.expect_error == error_chain_detector || item.expect_error == error_chain_timeout;
    const bool offset_error = item.expect_error >= error_offset_detector && item.expect_error <= error_offset_timeout;
    if (chain_error || offset_error)
        check(item, "duty trim kept", std::fabs(duty_residual) <= duty_tolerance,
              text("%.3f ps at code %.0f", duty_residual, logic.dcc_code()));
    if (offset_error)
        check(item, "chain delay trim kept", std::fabs(chain_residual) <= chain_tolerance,
              text("%.3f ps from mid-way at code %.0f", chain_residual, logic.chain_code()));
    if (item.expect_error == error_duty_detector || item.expect_error == error_chain_detector ||
        item.expect_error == error_offset_detector)
        check(item, "not ready", !status.ready, "");

    // A loop stopped by its detector check or its time-out returns to the
    // code it held before it ran
    if (item.expect_error == error_duty_detector || item.expect_error == error_duty_timeout)
        check(item, "duty code restored", logic.dcc_code() == 64, text("%.0f", logic.dcc_code()));
    if (chain_error) {
        check(item, "chain delay code restored", logic.chain_code() == 16, text("%.0f", logic.chain_code()));
        check(item, "offset loop not run", logic.ofs_code() == 32, text("%.0f", logic.ofs_code()));
    }
    if (offset_error)
        check(item, "offset code restored", logic.ofs_code() == 32, text("%.0f", logic.ofs_code()));

    // PRBS7 on the line: every bit is the XOR of the bits 6 and 7 before it,
    // which also fails if the serialiser swaps or repeats a half word
    if (item.action == "prbs") {
        std::vector<int> bits;
        logic.write(ctrl_register, (item.preset << 1) | (1u << 2));
        logic.clock(4);
        logic.start_capture(&bits);
        logic.clock(64);
        logic.stop_capture();
        long wrong = 0, ones = 0;
        for (size_t n = 7; n < bits.size(); ++n) {
            wrong += bits[n] != (bits[n - 7] ^ bits[n - 6]);
            ones += bits[n];
        }
        check(item, "PRBS7 on the line", wrong == 0 && ones > 0,
              text("%.0f of %.0f bits break the recurrence", wrong, bits.size() - 7.0));
    }

    // rerun from ready: every loop runs again and finds the same code
    if (item.action == "restart") {
        int dcc = logic.dcc_code(), chain = logic.chain_code(), ofs = logic.ofs_code();
        logic.write(ctrl_register, (item.preset << 1) | 1u);
        logic.clock(4);
        bool left_ready = !logic.ready();
        double restarted = logic.time_us();
        while (!logic.ready() && logic.error_code() == 0 && logic.time_us() - restarted < run_limit_us)
            logic.clock();
        check(item, "ready again after a rerun", left_ready && logic.ready() && logic.error_code() == 0,
              text("error %.0f", logic.error_code()));
        check(item, "rerun finds the codes again",
              std::abs(logic.dcc_code() - dcc) <= 1 && std::abs(logic.chain_code() - chain) <= 1 &&
                  std::abs(logic.ofs_code() - ofs) <= 1,
              text("dcc %.0f, chain %.0f", logic.dcc_code(), logic.chain_code()) +
                  text(", ofs %.0f", logic.ofs_code()));
    }

    // illegal preset: main and post1 at full scale alone need 992 of the 744 allowed
    if (item.action == "illegal_preset") {
        uint32_t sign = logic.tap_sign(), magnitude = logic.tap_mag();
        int      dcc = logic.dcc_code(), chain = logic.chain_code(), ofs = logic.ofs_code();
        logic.write(preset1_register + 4 * 1, 31);
        logic.write(preset1_register + 4 * 2, 31);
        logic.write(ctrl_register, (1u << 1) | (1u << 5));
        logic.clock(40);
        Status after = logic.status();
        check(item, "illegal preset refused", after.preset_error, "preset_error set");
        check(item, "previous preset kept", logic.tap_sign() == sign && logic.tap_mag() == magnitude,
              text("sign bits %.0f, magnitude bits %.0f", logic.tap_sign(), logic.tap_mag()));
        check(item, "still ready, codes kept",
              after.ready && logic.dcc_code() == dcc && logic.chain_code() == chain &&
                  logic.ofs_code() == ofs,
              text("dcc %.0f, ofs %.0f", logic.dcc_code(), logic.ofs_code()));
    }

    // preset change while ready: offset loop rerun with 1100, duty and chain delay codes kept
    if (preset_change) {
        if (item.action != "preset_change") {
            logic.set_word(item.action == "preset_change_ones" ? ~uint64_t{0} : 0);
            logic.clock(traffic_clocks);
        }
        int dcc = logic.dcc_code(), chain = logic.chain_code();
        std::vector<int> bits;
        bool             left_ready = false, saw_offset = false, pattern_ok = true, sense_ok = true;
        int              offset_clocks = 0;
        double           traffic_gone_ns = 0.0, first_strobe_ns = -1.0;
        logic.write(ctrl_register, 0);
        double changed = logic.time_us();
        while (logic.time_us() - changed < run_limit_us) {
            bits.clear();
            logic.start_capture(&bits);
            logic.clock();
            logic.stop_capture();
            if (!logic.ready())
                left_ready = true;

            // Each clock captures two d32 words, from its rising edge and
            // half a clock later. The last bit of a word that is not 1100
            // leaves the pads one pipeline delay after the word's end.
            const double edge_ns = logic.time_us() * 1e3 - clock_end_ns;
            for (size_t i = 0; i < bits.size(); ++i)
                if (bits[i] != ((i % 4) < 2 ? 1 : 0))
                    traffic_gone_ns = edge_ns + (i / 32 + 1) * 0.5 * Harness::clk_ns + pipeline_ns;
            const bool offset_sense = logic.sense_en() & 2;
            if (first_strobe_ns < 0.0 && logic.sa_clk() && offset_sense)
                first_strobe_ns = edge_ns;

            // The line word and serialiser take two clocks to bring 1100 out
            if (offset_sense) {
                saw_offset = true;
                if (++offset_clocks > 2)
                    for (size_t i = 0; i < bits.size(); ++i)
                        pattern_ok &= bits[i] == ((i % 4) < 2 ? 1 : 0);
            }
            if (logic.sense_en() & 1)
                sense_ok = false;
            if (left_ready && logic.ready())
                break;
        }
        Status after = logic.status();
        check(item, "ready cleared and set again", left_ready && after.ready,
              text("state %.0f, error %.0f", after.state, after.error_code));
        check(item, "offset loop rerun, duty and chain delay loops not", saw_offset && sense_ok, "");
        check(item, "1100 on the line during the rerun", saw_offset && pattern_ok, "");
        check(item, "first decision 25 ns after the traffic left the pads",
              first_strobe_ns >= traffic_gone_ns + settle_ns,
              text("%.1f ns", first_strobe_ns - traffic_gone_ns));
        check(item, "duty code kept", logic.dcc_code() == dcc, text("%.0f, was %.0f", logic.dcc_code(), dcc));
        check(item, "chain delay code kept", logic.chain_code() == chain,
              text("%.0f, was %.0f", logic.chain_code(), chain));
        check(item, "new preset on the taps", taps_equal(logic, 0), "");
        check(item, "offset trimmed again",
              std::fabs(analog.offset.offset_mv(logic.ofs_code())) <= offset_allowed,
              text("%.3f mV", analog.offset.offset_mv(logic.ofs_code())));
    }
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        std::string cases_dir = argc > 1 ? argv[1] : "tests/cases/logic";
        std::string taps_path = argc > 2 ? argv[2] : "channel/taps.txt";

        Plant plant{read_trim_curve(cases_dir + "/dcc_curve_typical.txt", 127),
                    read_trim_curve(cases_dir + "/chain_curve_typical.txt", 31),
                    read_trim_curve(cases_dir + "/offset_curve_typical.txt", 63),
                    read_values(cases_dir + "/plant_typical.txt"), read_tap_table(taps_path),
                    cases_dir + "/plant_typical.txt"};
        std::vector<Case> cases = read_cases(cases_dir + "/cases.txt");

        uint64_t seed = 1;
        for (const Case& item : cases)
            run_case(item, plant, seed++);

        std::printf("cases = %zu\n", cases.size());
        std::printf("checks = %d\n", checks);
        std::printf("failures = %d\n", failures);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: error: %s\n", error.what());
        return 1;
    }
}
