// ============================================================================
// link_model.cpp
// Bring-up and PRBS7 run of the link model
// ============================================================================
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>

#include "../cpp/measure/error_rate.hpp"
#include "../cpp/measure/eye.hpp"
#include "../cpp/tools/options.hpp"
#include "blocks.hpp"
#include "harness.hpp"
#include "link.hpp"

namespace {

const char* usage =
    "usage: glowtap_model --blocks DIR [--channel long|short] [--seed N] [--bits N]\n"
    "                     [--noise-mv V] [--jitter-ps T] [--bench-duty-ps T]\n"
    "                     [--codes FILE] [--eye FILE] [--bathtub FILE] [--trace FILE]\n"
    "\n"
    "  --blocks DIR        block-run results of one corner (benches/model.sh writes them)\n"
    "  --channel NAME      long selects preset 1 (the reset value), short preset 0\n"
    "  --seed N            seed of the StrongARM noise (default 1)\n"
    "  --bits N            PRBS7 bits of the eye run (default 65536)\n"
    "  --noise-mv V        Gaussian noise at the far-end slicer, mV rms (default 1.0)\n"
    "  --jitter-ps T       Gaussian sampling jitter, ps rms (default 0.5)\n"
    "  --bench-duty-ps T   even minus odd UI of the bench clock before the corrector (default 0)\n"
    "  --codes FILE        writes dcc_code, ofs_code and chain_code found by the logic\n"
    "  --eye FILE          writes the model's eye height\n"
    "  --bathtub FILE      writes log10 of the error-rate estimate against sampling phase\n"
    "  --trace FILE        writes every decision of the three trim loops during bring-up\n"
    "  --post1-code N      commits N as preset 1's post1 magnitude before bring-up (long only)\n"
    "\n"
    "Exit status: 0 ready and measured, 1 error or bring-up failed, 2 usage error.\n";

// ----------------------------------------------------------------------------
// Model assumptions
// ----------------------------------------------------------------------------

constexpr double ui                   = 100e-12;
constexpr int    samples_per_ui       = 16;
constexpr double step_grid            = 1e-12;
constexpr int    reset_clocks         = 4;
constexpr double bringup_limit_us     = 40.0;
constexpr double comparator_noise_mv  = 0.3;   // StrongARM input noise, rms
constexpr double bias_settle_us       = 1.0;   // bias budget of the bring-up sequence
constexpr double filter_tau_ns        = 1.2;   // each of the sense filter's three poles
constexpr double pipeline_ns          = 3.6;   // d32 to the pads, typical lane run
constexpr int    bathtub_steps        = 100;   // phases across the UI
constexpr double bathtub_target_log10 = -12.0;

constexpr int    chain_top_code       = 31;

}  // namespace

int main(int argc, char** argv)
{
    using namespace model;
    try {
        tools::Options options(argc, argv,
                               {"blocks", "channel", "seed", "bits", "noise-mv", "jitter-ps",
                                "bench-duty-ps", "codes", "eye", "bathtub", "trace", "post1-code"});
        if (options.help()) {
            std::fputs(usage, stdout);
            return 0;
        }
        const std::string blocks   = options.text("blocks");
        const std::string channel  = options.has("channel") ? options.text("channel") : "long";
        const long        seed     = options.has("seed") ? options.integer("seed") : 1;
        const long        count    = options.has("bits") ? options.integer("bits") : 65536;
        const double      noise    = options.has("noise-mv") ? options.number("noise-mv") : 1.0;
        const double      jitter   = options.has("jitter-ps") ? options.number("jitter-ps") : 0.5;
        const double      duty_ps  = options.has("bench-duty-ps") ? options.number("bench-duty-ps") : 0.0;
        if (channel != "long" && channel != "short")
            throw tools::UsageError("--channel must be long or short");
        if (count < 4096 || count > 10000000)
            throw tools::UsageError("--bits must be 4096 to 10000000");
        if (!(noise > 0.0) || !(jitter >= 0.0))
            throw tools::UsageError("--noise-mv must be positive and --jitter-ps not negative");
        const long post1_code = options.has("post1-code") ? options.integer("post1-code") : -1;
        if (options.has("post1-code") && (channel != "long" || post1_code < 0 || post1_code > 31))
            throw tools::UsageError("--post1-code takes 0 to 31 and the long channel");

        // ---------------------------------------------------------------------
        // Block runs
        // ---------------------------------------------------------------------

        std::vector<Tap> taps        = read_tap_table(blocks + "/taps.txt");
        StepPlan         plan        = read_step_plan(blocks + "/step_times.txt");
        auto             run         = measure::read_wrdata(blocks + "/step_run.txt");
        auto             channel_run = measure::read_wrdata(blocks + "/channel_step.txt");
        if (run.size() != 2 || channel_run.size() != 2)
            throw measure::MeasureError(blocks + ": step runs must hold the far end and the pad");
        const double         length = channel_run[0].end() - plan.channel_start;
        std::vector<TapStep> steps  = split_tap_steps(run[0], channel_run[0], plan, tap_count,
                                                      step_grid, length);

        // Pad levels at offset code 32: data 0 from the DC sweep, data 1
        // from the run's own operating point, which also gives the DC ratio
        // of far end to pad
        if (!plan.falling)
            throw measure::MeasureError(blocks + ": the pad level at data 1 needs a run that starts there");
        TrimCurve    pad_levels   = read_trim_curve(blocks + "/pad_levels.txt", 63);
        const double pad_data0    = pad_levels.at(32);
        const double pad_data1    = run[1].value.front() * 1e3;
        const double data_swing   = pad_data1 - pad_data0;
        const double untrimmed_mv = 0.5 * (pad_data0 + pad_data1);
        const double dc_gain      = run[0].value.front() / run[1].value.front();

        TrimCurve dcc_curve    = read_trim_curve(blocks + "/dcc_curve.txt", 127);
        TrimCurve offset_curve = pad_levels.relative_to(32);

        auto sense = read_values(blocks + "/sense.txt");
        auto pick  = [&](const char* name) { return value_of(sense, name, blocks + "/sense.txt"); };
        SenseFigures duty_sense   = sense_figures(pick("duty_gain_chop0"), pick("duty_threshold_chop0"),
                                                  pick("duty_gain_chop1"), pick("duty_threshold_chop1"));
        SenseFigures offset_sense = sense_figures(pick("offset_gain_chop0"), pick("offset_threshold_chop0"),
                                                  pick("offset_gain_chop1"), pick("offset_threshold_chop1"));
        SenseFigures chain_sense  = sense_figures(pick("chain_gain_chop0"), pick("chain_threshold_chop0"),
                                                  pick("chain_gain_chop1"), pick("chain_threshold_chop1"));
        TrimCurve    chain_curve  = read_trim_curve(blocks + "/chain_curve.txt", chain_top_code);

        double run_current = 0.0;
        for (const TapStepTime& step : plan.steps)
            run_current += taps.at(step.tap).full_scale_ma * step.code / tap_levels;

        Analog analog{
            DutyPlant(dcc_curve, duty_ps),
            ChainPlant(chain_curve, 0.0),
            OffsetPlant(offset_curve, untrimmed_mv),
            SensePath(duty_sense.gain, duty_sense.offset, duty_sense.input_offset, filter_tau_ns,
                      comparator_noise_mv, static_cast<uint64_t>(seed)),
            SensePath(chain_sense.gain, chain_sense.offset, chain_sense.input_offset, filter_tau_ns,
                      comparator_noise_mv, static_cast<uint64_t>(seed) + 2),
            SensePath(offset_sense.gain, offset_sense.offset, offset_sense.input_offset, filter_tau_ns,
                      comparator_noise_mv, static_cast<uint64_t>(seed) + 1),
            BiasMonitor(bias_settle_us, false),
            data_swing,
            run_current,
            pipeline_ns,
            StrongArm(),
            StrongArm(),
        };

        // ---------------------------------------------------------------------
        // Bring-up from reset
        // ---------------------------------------------------------------------

        Harness   logic(analog, taps);
        TrimTrace trace;
        logic.power_up(reset_clocks);
        const double released = logic.time_us();
        logic.start_trace(&trace);

        // The register file leaves reset two clocks after rst_n, through its synchroniser
        logic.clock(4);
        const uint32_t preset = channel == "long" ? 1u : 0u;
        if (preset == 0)
            logic.write(ctrl_register, preset << 1);

        // Post1 through the shadow and a commit, which the 24 mA rule may refuse
        if (post1_code >= 0) {
            const uint8_t post1_register = preset1_register + 4 * 2;
            logic.write(post1_register, (logic.read(post1_register) & 0x20u) | static_cast<uint32_t>(post1_code));
            logic.write(ctrl_register, (preset << 1) | (1u << 5));
            logic.clock(2);
            std::printf("post1_code = %ld\n", post1_code);
            std::printf("preset_error = %d\n", logic.status().preset_error ? 1 : 0);
            if (logic.status().preset_error) {
                std::fprintf(stderr, "glowtap_model: preset 1 with post1 code %ld refused by the 24 mA rule\n",
                             post1_code);
                return 1;
            }
        }
        while (!logic.ready() && logic.error_code() == 0 && logic.time_us() - released < bringup_limit_us)
            logic.clock();
        const bool   ready   = logic.ready();
        const double bringup = logic.time_us() - released;
        logic.stop_trace();
        if (options.has("trace"))
            trace.write(options.text("trace"));

        std::printf("dcc_range_ps = %.2f\n", dcc_curve.range());
        std::printf("error_code = %d\n", logic.error_code());
        std::printf("dcc_code = %d\n", logic.dcc_code());
        std::printf("ofs_code = %d\n", logic.ofs_code());
        std::printf("chain_code = %d\n", logic.chain_code());
        if (!ready) {
            std::fprintf(stderr, "glowtap_model: not ready %.2f us after reset, error code %d\n",
                         bringup, logic.error_code());
            return 1;
        }
        std::printf("bringup_us = %.3f\n", bringup);

        // ---------------------------------------------------------------------
        // PRBS7 run
        // ---------------------------------------------------------------------

        logic.write(ctrl_register, (preset << 1) | (1u << 2));
        logic.clock(4);
        std::vector<int> bits;
        logic.start_capture(&bits);
        while (static_cast<long>(bits.size()) < count)
            logic.clock();
        logic.stop_capture();
        bits.resize(count);

        TransmitFfe ffe(taps, steps, ui, samples_per_ui);
        ffe.set_taps(logic.tap_sign(), logic.tap_mag());
        const double skew_ps   = analog.duty.even_minus_odd_ps(logic.dcc_code());
        const double offset_mv = analog.offset.offset_mv(logic.ofs_code());
        measure::Waveform wave = ffe.far_end(bits, skew_ps * 1e-12, offset_mv * 1e-3 * dc_gain);

        const double cursor  = ffe.cursor_time();
        const int    latency = static_cast<int>(std::floor(cursor / ui));
        measure::LaneSettings settings;
        settings.ui         = ui;
        settings.from       = (ffe.pulse_ui() + 8) * ui;
        settings.to         = (count - 8) * ui;
        settings.phase_step = ui / 100;
        measure::Eye       eye   = measure::measure_eye(wave, bits, settings, latency, cursor - latency * ui);
        measure::Alignment check = measure::align_at_phase(wave, bits, settings, eye.phase, eye.latency);

        measure::ErrorRateSettings rate_settings;
        rate_settings.ui         = ui;
        rate_settings.from       = settings.from;
        rate_settings.to         = settings.to;
        rate_settings.latency    = eye.latency;
        rate_settings.phase      = eye.phase;
        rate_settings.noise_rms  = noise * 1e-3;
        rate_settings.jitter_rms = jitter * 1e-12;
        measure::ErrorRate rate  = measure::estimate_error_rate(wave, bits, rate_settings);

        std::printf("bits = %ld\n", check.checked);
        std::printf("bit_errors = %ld\n", check.errors);
        std::printf("eye_height_mv = %.2f\n", eye.height * 1e3);
        std::printf("eye_width_ui = %.4f\n", eye.width_ui);
        std::printf("ber_estimate_log10 = %.2f\n", rate.log10_rate);
        std::printf("noise_mv_rms = %.3f\n", noise);
        std::printf("jitter_ps_rms = %.3f\n", jitter);
        std::printf("even_minus_odd_ps = %.3f\n", skew_ps);
        std::printf("pad_offset_untrimmed_mv = %.3f\n", untrimmed_mv);
        std::printf("pad_offset_mv = %.3f\n", offset_mv);
        std::printf("chain_change_mid_code_ps = %.3f\n", analog.chain.change_ps(chain_curve.mid_code()));
        std::printf("chain_change_ps = %.3f\n", analog.chain.change_ps(logic.chain_code()));
        std::printf("chain_step_max_ps = %.3f\n", chain_curve.largest_step());
        std::printf("tap_current_ma = %.3f\n", ffe.current_ma());
        std::printf("latency_ui = %d\n", eye.latency);

        if (options.has("codes")) {
            std::ofstream codes(options.text("codes"));
            codes << "dcc_code " << logic.dcc_code() << "\nofs_code " << logic.ofs_code()
                  << "\nchain_code " << logic.chain_code() << "\n";
            if (!codes)
                throw measure::MeasureError(options.text("codes") + ": cannot write");
        }
        if (options.has("bathtub")) {
            measure::Bathtub tub = measure::bathtub(wave, bits, rate_settings, bathtub_steps,
                                                    bathtub_target_log10);
            std::printf("bathtub_left_ps = %.2f\n", tub.left * 1e12);
            std::printf("bathtub_right_ps = %.2f\n", tub.right * 1e12);
            std::printf("bathtub_width_ui = %.4f\n", tub.width_ui);

            std::ofstream file(options.text("bathtub"));
            file << "# " << channel << " channel, noise " << noise << " mV rms, jitter " << jitter
                 << " ps rms, centre " << eye.phase * 1e12 << " ps, target log10 "
                 << bathtub_target_log10 << "\n# offset_ps log10_rate\n";
            for (const measure::BathtubPoint& point : tub.points)
                file << point.offset * 1e12 << " " << point.log10_rate << "\n";
            if (!file)
                throw measure::MeasureError(options.text("bathtub") + ": cannot write");
        }
        if (options.has("eye")) {
            std::ofstream file(options.text("eye"));
            file << "eye_height_mv " << eye.height * 1e3 << "\n";
            if (!file)
                throw measure::MeasureError(options.text("eye") + ": cannot write");
        }
        return 0;
    } catch (const tools::UsageError& error) {
        std::fprintf(stderr, "glowtap_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "glowtap_model: error: %s\n", error.what());
        return 1;
    }
}
