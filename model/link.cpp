// ============================================================================
// link.cpp
// Transmit FFE and far-end waveform
// ============================================================================
#include "link.hpp"

#include <algorithm>
#include <cmath>

namespace model {

using measure::MeasureError;

TransmitFfe::TransmitFfe(std::vector<Tap> taps, std::vector<TapStep> steps, double ui,
                         int samples_per_ui)
    : taps_(std::move(taps)), steps_(std::move(steps)), ui_(ui), samples_per_ui_(samples_per_ui)
{
    if (static_cast<int>(taps_.size()) != tap_count || static_cast<int>(steps_.size()) != tap_count)
        throw MeasureError("the FFE needs six taps, each with its step");
    if (!(ui_ > 0.0) || samples_per_ui_ < 2)
        throw MeasureError("the FFE needs a positive UI and at least two samples a UI");

    double longest = 0.0;
    for (const TapStep& step : steps_) {
        if (step.value.size() < 2 || step.code <= 0)
            throw MeasureError("a tap step is empty or has no code");
        longest = std::max(longest, step.dt * (step.value.size() - 1));
    }
    pulse_ui_    = static_cast<int>(std::ceil(longest / ui_)) + 2;
    first_delay_ = last_delay_ = taps_[0].delay_ui;
    for (const Tap& tap : taps_) {
        first_delay_ = std::min(first_delay_, tap.delay_ui);
        last_delay_  = std::max(last_delay_, tap.delay_ui);
    }
    magnitude_.assign(tap_count, 0);
    inverted_.assign(tap_count, false);
}

void TransmitFfe::set_taps(uint32_t sign, uint32_t magnitude)
{
    for (int k = 0; k < tap_count; ++k) {
        inverted_[k]  = (sign >> k) & 1;
        magnitude_[k] = (magnitude >> (5 * k)) & 0x1f;
    }
}

double TransmitFfe::current_ma() const
{
    double sum = 0.0;
    for (int k = 0; k < tap_count; ++k)
        sum += taps_[k].full_scale_ma * magnitude_[k] / tap_levels;
    return sum;
}

// Each bit adds half the step at its start less half the step at its end,
// on a +1/-1 level. An even slot starts on time and lasts ui + skew/2; an
// odd slot starts skew/2 late and ends on time.
double TransmitFfe::pulse(int tap, bool odd_slot, double tau, double skew) const
{
    const TapStep& step = steps_[tap];
    if (odd_slot)
        return 0.5 * (step.at(tau - skew / 2) - step.at(tau - ui_));
    return 0.5 * (step.at(tau) - step.at(tau - ui_ - skew / 2));
}

// Far-end response to one bit at +1 through every tap, sampled from
// first_delay UI before the bit starts. Tap k carries bit m in line slot
// m + delay_k, at its weight: sign times magnitude over the run's code.
std::vector<double> TransmitFfe::bit_response(bool odd_bit, double skew) const
{
    const int           span = (pulse_ui_ + last_delay_ - first_delay_) * samples_per_ui_;
    const double        dt   = ui_ / samples_per_ui_;
    std::vector<double> response(span, 0.0);
    for (int k = 0; k < tap_count; ++k) {
        if (magnitude_[k] == 0)
            continue;
        double weight  = (inverted_[k] ? -1.0 : 1.0) * magnitude_[k] / steps_[k].code;
        int    delay   = taps_[k].delay_ui;
        bool   odd     = odd_bit != ((delay & 1) != 0);
        for (int j = 0; j < span; ++j) {
            double tau = (j + first_delay_ * samples_per_ui_) * dt - delay * ui_;
            response[j] += weight * pulse(k, odd, tau, skew);
        }
    }
    return response;
}

measure::Waveform TransmitFfe::far_end(const std::vector<int>& bits, double skew,
                                       double offset) const
{
    if (bits.empty())
        throw MeasureError("no line bits");
    if (!(std::fabs(skew) < ui_))
        throw MeasureError("even/odd difference must be under one UI");

    const int                 per  = samples_per_ui_;
    const std::vector<double> even = bit_response(false, skew);
    const std::vector<double> odd  = bit_response(true, skew);
    const long                span = static_cast<long>(even.size());
    const long                count = static_cast<long>(bits.size());
    const long                shift = static_cast<long>(first_delay_) * per;

    // Bits before the first are 0, at level -1, so the line starts settled.
    std::vector<double> value(count * per, offset);
    const long          lead = (span + per - 1) / per;
    for (long m = -lead; m < count; ++m) {
        double                     level    = (m >= 0 && bits[m]) ? 1.0 : -1.0;
        const std::vector<double>& response = (m & 1) ? odd : even;
        long                       origin   = m * per + shift;
        long                       from     = std::max(0L, -origin);
        long                       to       = std::min(span, count * per - origin);
        for (long j = from; j < to; ++j)
            value[origin + j] += level * response[j];
    }

    measure::Waveform wave;
    wave.time.resize(value.size());
    for (size_t g = 0; g < value.size(); ++g)
        wave.time[g] = g * ui_ / per;
    wave.value = std::move(value);
    return wave;
}

double TransmitFfe::cursor_time() const
{
    std::vector<double> response = bit_response(false, 0.0);
    size_t              peak     = 0;
    for (size_t j = 0; j < response.size(); ++j)
        if (std::fabs(response[j]) > std::fabs(response[peak]))
            peak = j;
    return (static_cast<double>(peak) / samples_per_ui_ + first_delay_) * ui_;
}

}  // namespace model
