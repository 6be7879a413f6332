// ============================================================================
// blocks.hpp
// Block-run data: trim curves, values and tap steps
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "../cpp/measure/waveform.hpp"

namespace model {

// ----------------------------------------------------------------------------
// Trim curves
// ----------------------------------------------------------------------------

// A value at some codes, both end codes included, linear in between.
class TrimCurve {
public:
    TrimCurve() = default;
    TrimCurve(std::vector<int> codes, std::vector<double> values, int top_code);

    double at(double code) const;
    int    top_code() const { return top_code_; }
    int    mid_code() const { return (top_code_ + 1) / 2; }

    // Reach from the mid code to each end, and the smaller of the two
    double reach_down() const { return at(mid_code()) - at(0); }
    double reach_up() const { return at(top_code_) - at(mid_code()); }
    double range() const;

    // Largest change between two neighbouring codes
    double largest_step() const;

    // The same curve less its value at one code
    TrimCurve relative_to(int code) const;

private:
    std::vector<int>    codes_;
    std::vector<double> values_;
    int                 top_code_ = 0;
};

// Lines of "code value"; '#' starts a comment.
TrimCurve read_trim_curve(const std::string& path, int top_code);

// Lines of "name value"; every name once.
std::map<std::string, double> read_values(const std::string& path);
double value_of(const std::map<std::string, double>& values, const std::string& name,
                const std::string& path);

// ----------------------------------------------------------------------------
// Sense path figures
// ----------------------------------------------------------------------------

// The StrongARM sees g0 (r - t0) with the swap open and g1 (r - t1) with it
// closed. In the model's terms it sees s g (r - r_in) + offset, s = +1 or -1.
// The part of -g t common to both states is the offset behind the swap; half
// the difference over the gain is the input offset ahead of it, r_in.
struct SenseFigures {
    double gain         = 0.0;
    double offset       = 0.0;        // behind the swap, at the StrongARM input
    double input_offset = 0.0;        // ahead of the swap, in the residual's unit
};

SenseFigures sense_figures(double gain_direct, double threshold_direct, double gain_swapped,
                           double threshold_swapped);

// ----------------------------------------------------------------------------
// Tap steps
// ----------------------------------------------------------------------------

struct TapStepTime {
    int    tap  = 0;
    double time = 0.0;                // data edge at the tap's input (s)
    int    code = 0;                  // magnitude during the run
};

struct StepPlan {
    double                   spacing       = 0.0;   // between data edges (s)
    double                   channel_start = 0.0;   // step time of the channel run (s)
    bool                     falling       = false; // data 1 to 0 in the run
    std::vector<TapStepTime> steps;
};

// Lines "spacing S", "channel_start S", "edge rising|falling" and
// "step TAP TIME CODE".
StepPlan read_step_plan(const std::string& path);

// Far-end step of one tap at its run code and sign 0, from its data edge.
struct TapStep {
    int                 code = 0;
    double              dt   = 0.0;
    std::vector<double> value;

    double at(double tau) const;
    double final_value() const { return value.back(); }
};

// Splits one far-end run, in which the taps step one spacing apart, into one
// step per tap, each from data 0 to 1 whichever way the run went. Each tap
// is taken from the run for one spacing past its arrival. Its tail after
// that is the channel run's shape, scaled to the tap and aligned at the
// half-way crossing.
std::vector<TapStep> split_tap_steps(const measure::Waveform& run,
                                     const measure::Waveform& channel, const StepPlan& plan,
                                     int taps, double dt, double length);

}  // namespace model
