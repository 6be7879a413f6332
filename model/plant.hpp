// ============================================================================
// plant.hpp
// Trim plants, sense paths, StrongARM and bias monitor
// ============================================================================
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "blocks.hpp"

namespace model {

// ----------------------------------------------------------------------------
// Trim plants
// ----------------------------------------------------------------------------

// Even minus odd UI at the tap muxes: the bench clock's own error plus the
// duty corrector's curve, which the block run measures against code.
class DutyPlant {
public:
    DutyPlant(TrimCurve curve, double bench_error_ps);

    double even_minus_odd_ps(int code) const { return bench_error_ps_ + curve_.at(code); }

    // The loop needs a residual that rises with the code. A curve that
    // falls with the code is read with its sign turned, which in the lane
    // is the detector's input pairs crossed.
    double residual_ps(int code) const { return polarity_ * even_minus_odd_ps(code); }

    const TrimCurve& curve() const { return curve_; }

private:
    TrimCurve curve_;
    double    bench_error_ps_;
    double    polarity_;
};

// Differential offset at the pads: untrimmed plus the offset DAC's curve.
class OffsetPlant {
public:
    OffsetPlant(TrimCurve curve, double untrimmed_mv);

    double offset_mv(int code) const { return untrimmed_mv_ + curve_.at(code); }

    // As DutyPlant::residual_ps
    double residual_mv(int code) const { return polarity_ * offset_mv(code); }

    const TrimCurve& curve() const { return curve_; }

private:
    TrimCurve curve_;
    double    untrimmed_mv_;
    double    polarity_;
};

// Tap mux input change after the select edge: the chain delay's curve
// against code plus the corner's own shift. The detector reads it against
// mid-way between the select edges, 50 ps.
class ChainPlant {
public:
    ChainPlant(TrimCurve curve, double shift_ps);

    double change_ps(int code) const { return shift_ps_ + curve_.at(code); }
    double residual_ps(int code) const { return change_ps(code) - mid_way_ps; }

    const TrimCurve& curve() const { return curve_; }

    static constexpr double mid_way_ps = 50.0;

private:
    TrimCurve curve_;
    double    shift_ps_;
};

// ----------------------------------------------------------------------------
// Sense path and StrongARM
// ----------------------------------------------------------------------------

// Faults of the analog side, set only by the logic bench's cases
struct DetectorFault {
    int  stuck_decision = -1;         // 0 or 1 holds the decision there
    bool swap_ignored   = false;      // chop has no effect
    bool never_valid    = false;      // cmp_vld never rises
};

// An input offset ahead of the swap, the swap, three equal filter poles, then
// the gain and offset of the rest of the path at the StrongARM input. The
// swap turns the residual's sign and leaves the later offset, so a direct and
// a swapped search straddle that one. The input offset, in the residual's
// own unit, shifts both searches alike and stays after trim.
class SensePath {
public:
    SensePath(double gain, double offset_mv, double input_offset, double filter_tau_ns,
              double noise_mv, uint64_t seed);

    void set_fault(const DetectorFault& fault) { fault_ = fault; }

    // Advances the filter by dt with the residual and swap as they stand
    void advance(double residual, bool chop, double dt_ns);

    // StrongARM evaluation: 1 when the filtered level plus offset is above 0
    bool decide();

    bool never_valid() const { return fault_.never_valid; }

private:
    double        gain_;
    double        offset_mv_;
    double        input_offset_;
    double        tau_ns_;
    double        noise_mv_;
    double        pole_[3] = {0.0, 0.0, 0.0};
    DetectorFault fault_;
    std::mt19937_64                  random_;
    std::normal_distribution<double> normal_;
};

// StrongARM with its SR latch: resolves once after sa_clk rises, holds the
// decision through precharge, and shows cmp_vld while sa_clk stays high.
class StrongArm {
public:
    // Called once a half clk312 period with the logic's sa_clk
    void clock(bool sa_clk, bool powered, SensePath& path);

    bool decision() const { return decision_; }
    bool valid() const { return valid_; }

private:
    bool armed_    = false;
    bool decision_ = false;
    bool valid_    = false;
    bool last_clk_ = false;
};

// ----------------------------------------------------------------------------
// Trim trace
// ----------------------------------------------------------------------------

enum class TrimLoop { duty, chain, offset };

struct TrimDecision {
    double   time_us  = 0.0;
    TrimLoop loop     = TrimLoop::duty;
    bool     chop     = false;
    int      code     = 0;
    bool     decision = false;
    double   error    = 0.0;          // even minus odd UI (ps), change from mid-way (ps) or pad offset (mV)
};

// Every decision of both StrongARMs, each taken once as its valid rises.
// The duty and chain delay loops share the duty StrongARM.
class TrimTrace {
public:
    void observe(double time_us, TrimLoop loop, const StrongArm& arm, bool chop, int code,
                 double error);

    const std::vector<TrimDecision>& decisions() const { return decisions_; }

    // One line a decision: time_us, loop, chop, code, decision, error
    void write(const std::string& path) const;

private:
    std::vector<TrimDecision> decisions_;
    bool                      was_valid_[2] = {false, false};
};

// ----------------------------------------------------------------------------
// Bias monitor
// ----------------------------------------------------------------------------

class BiasMonitor {
public:
    BiasMonitor(double settle_us, bool never) : settle_us_(settle_us), never_(never) {}

    bool ok(double time_us) const { return !never_ && time_us >= settle_us_; }

private:
    double settle_us_;
    bool   never_;
};

}  // namespace model
