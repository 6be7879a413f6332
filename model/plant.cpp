// ============================================================================
// plant.cpp
// Trim plants, sense paths, StrongARM and bias monitor
// ============================================================================
#include "plant.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

namespace model {

using measure::MeasureError;

namespace {

double polarity_of(const TrimCurve& curve, const char* name)
{
    double span = curve.at(curve.top_code()) - curve.at(0);
    if (!(std::fabs(span) > 0.0))
        throw MeasureError(std::string(name) + " curve does not move with the code");
    return span > 0.0 ? 1.0 : -1.0;
}

}  // namespace

// ----------------------------------------------------------------------------
// Trim plants
// ----------------------------------------------------------------------------

DutyPlant::DutyPlant(TrimCurve curve, double bench_error_ps)
    : curve_(std::move(curve)), bench_error_ps_(bench_error_ps), polarity_(polarity_of(curve_, "duty"))
{
}

OffsetPlant::OffsetPlant(TrimCurve curve, double untrimmed_mv)
    : curve_(std::move(curve)), untrimmed_mv_(untrimmed_mv), polarity_(polarity_of(curve_, "offset"))
{
}

ChainPlant::ChainPlant(TrimCurve curve, double shift_ps) : curve_(std::move(curve)), shift_ps_(shift_ps)
{
    if (!(curve_.at(curve_.top_code()) > curve_.at(0)) || !std::isfinite(shift_ps_))
        throw MeasureError("chain delay curve must rise with the code, and its shift be finite");
}

// ----------------------------------------------------------------------------
// Sense path and StrongARM
// ----------------------------------------------------------------------------

SensePath::SensePath(double gain, double offset_mv, double input_offset, double filter_tau_ns,
                     double noise_mv, uint64_t seed)
    : gain_(gain), offset_mv_(offset_mv), input_offset_(input_offset), tau_ns_(filter_tau_ns),
      noise_mv_(noise_mv), random_(seed)
{
    if (!(gain_ > 0.0) || !std::isfinite(offset_mv_) || !std::isfinite(input_offset_) ||
        !(tau_ns_ > 0.0) || !(noise_mv_ >= 0.0))
        throw MeasureError("sense path needs a positive gain and filter time constant, "
                           "a finite offset and a noise of at least zero");
}

void SensePath::advance(double residual, bool chop, double dt_ns)
{
    bool   swapped = chop && !fault_.swap_ignored;
    double input   = (swapped ? -1.0 : 1.0) * gain_ * (residual - input_offset_);

    // eight substeps so that each pole sees its input move within dt
    const int substeps = 8;
    double    keep     = std::exp(-dt_ns / substeps / tau_ns_);
    for (int i = 0; i < substeps; ++i) {
        pole_[0] = input + (pole_[0] - input) * keep;
        pole_[1] = pole_[0] + (pole_[1] - pole_[0]) * keep;
        pole_[2] = pole_[1] + (pole_[2] - pole_[1]) * keep;
    }
}

bool SensePath::decide()
{
    if (fault_.stuck_decision >= 0)
        return fault_.stuck_decision != 0;
    double noise = noise_mv_ > 0.0 ? noise_mv_ * normal_(random_) : 0.0;
    return pole_[2] + offset_mv_ + noise > 0.0;
}

void StrongArm::clock(bool sa_clk, bool powered, SensePath& path)
{
    if (!powered) {
        armed_ = valid_ = last_clk_ = false;
        return;
    }

    // The decision resolves within the half period after sa_clk rises
    if (armed_ && sa_clk && !path.never_valid()) {
        decision_ = path.decide();
        valid_    = true;
    }
    armed_ = sa_clk && !last_clk_;
    if (!sa_clk)
        valid_ = false;
    last_clk_ = sa_clk;
}

// ----------------------------------------------------------------------------
// Trim trace
// ----------------------------------------------------------------------------

void TrimTrace::observe(double time_us, TrimLoop loop, const StrongArm& arm, bool chop, int code,
                        double error)
{
    bool& was_valid = was_valid_[loop == TrimLoop::offset];
    if (arm.valid() && !was_valid) {
        if (!std::isfinite(time_us) || code < 0 || !std::isfinite(error))
            throw MeasureError("trim decision with a time, code or error that is not a number");
        decisions_.push_back({time_us, loop, chop, code, arm.decision(), error});
    }
    was_valid = arm.valid();
}

void TrimTrace::write(const std::string& path) const
{
    std::ofstream file(path);
    file << "# time_us loop chop code decision error (ps for duty and chain, mV for offset)\n";
    char line[96];
    for (const TrimDecision& step : decisions_) {
        std::snprintf(line, sizeof line, "%.4f %s %d %d %d %.3f\n", step.time_us,
                      step.loop == TrimLoop::duty ? "duty" : step.loop == TrimLoop::chain ? "chain" : "offset",
                      step.chop, step.code,
                      step.decision, step.error);
        file << line;
    }
    file.close();
    if (!file)
        throw MeasureError(path + ": cannot write the trim trace");
}

}  // namespace model
