// ============================================================================
// link.hpp
// Transmit FFE and far-end waveform
// ============================================================================
#pragma once

#include <cstdint>
#include <vector>

#include "../cpp/measure/waveform.hpp"
#include "blocks.hpp"
#include "tap_table.hpp"

namespace model {

class TransmitFfe {
public:
    TransmitFfe(std::vector<Tap> taps, std::vector<TapStep> steps, double ui, int samples_per_ui);

    // Bit k of sign inverts tap k; tap k's magnitude is magnitude[5k+4:5k].
    void set_taps(uint32_t sign, uint32_t magnitude);

    int    magnitude(int tap) const { return magnitude_[tap]; }
    bool   inverted(int tap) const { return inverted_[tap]; }
    double current_ma() const;

    // Far end for line bits 0..N-1 from time 0, sampled samples_per_ui times
    // a UI. Even UIs last ui + skew/2 and odd UIs ui - skew/2. Bits before
    // the first are 0, so the first pulse length is settling.
    measure::Waveform far_end(const std::vector<int>& bits, double even_minus_odd,
                              double offset) const;

    // Time from the start of a bit to its main-cursor peak
    double cursor_time() const;

    // Settling span of one pulse, in UI
    int pulse_ui() const { return pulse_ui_; }

private:
    // Tap k's share of bit m, for the parity of the line slot that carries it
    double pulse(int tap, bool odd_slot, double tau, double even_minus_odd) const;
    std::vector<double> bit_response(bool odd_bit, double even_minus_odd) const;

    std::vector<Tap>     taps_;
    std::vector<TapStep> steps_;
    double               ui_;
    int                  samples_per_ui_;
    int                  pulse_ui_;
    int                  first_delay_;
    int                  last_delay_;
    std::vector<int>     magnitude_;
    std::vector<bool>    inverted_;
};

}  // namespace model
