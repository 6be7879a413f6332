// ============================================================================
// dac.hpp
// Static linearity of a binary-weighted current DAC
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace measure {

// The LSB is the end-point one, (level[last] - level[0]) / last. DNL at code k
// is (level[k] - level[k - 1]) / |LSB| - 1 and INL is
// (level[k] - level[0]) / |LSB| - k, both in LSB. A DAC is monotonic when
// every step rises, so a falling full scale is never monotonic.
struct DacLinearity {
    double              lsb       = 0.0;
    double              dnl_worst = 0.0;    // signed DNL of largest magnitude
    int                 dnl_code  = 0;      // upper code of that step
    double              inl_worst = 0.0;    // signed INL of largest magnitude
    int                 inl_code  = 0;
    bool                monotonic = false;
    std::vector<double> dnl;                // dnl[k] for k = 1 .. last, dnl[0] = 0
    std::vector<double> inl;
};

DacLinearity dac_linearity(const std::vector<double>& levels);

// Index of the DAC with the largest |DNL|; the first one on a tie.
size_t worst_dnl(const std::vector<DacLinearity>& dacs);

// A DC sweep written by wrdata: the swept state 0, 1, ... count - 1 in the
// first column and one measured level in the second, one state a line.
std::vector<double> read_state_sweep(const std::string& path, long count);

// Levels of each DAC from a paired sweep. State p * codes + c holds DACs 2p
// and 2p + 1 at code c, the first read at the positive output and the second
// at the negative one.
std::vector<std::vector<double>> paired_levels(const std::vector<double>& positive,
                                               const std::vector<double>& negative, long codes);

// Output resistance from the paired sweep and the supply current of each
// state: both outputs' full-scale changes summed over the pairs, divided by
// the supply current's.
double output_resistance(const std::vector<double>& positive, const std::vector<double>& negative,
                         const std::vector<double>& supply, long codes);

}  // namespace measure
