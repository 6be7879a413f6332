// ============================================================================
// dac.cpp
// Static linearity of a binary-weighted current DAC
// ============================================================================
#include "dac.hpp"

#include <cmath>

#include "waveform.hpp"

namespace measure {

DacLinearity dac_linearity(const std::vector<double>& levels)
{
    if (levels.size() < 2)
        throw MeasureError("a DAC needs at least two codes");
    for (double level : levels)
        if (!std::isfinite(level))
            throw MeasureError("a DAC level is not a finite number");

    const int    last = static_cast<int>(levels.size()) - 1;
    DacLinearity result;
    result.lsb = (levels[last] - levels[0]) / last;
    if (result.lsb == 0.0)
        throw MeasureError("the DAC's full scale is zero");
    const double size = std::fabs(result.lsb);

    result.monotonic = true;
    result.dnl.assign(levels.size(), 0.0);
    result.inl.assign(levels.size(), 0.0);
    for (int k = 1; k <= last; ++k) {
        double step   = levels[k] - levels[k - 1];
        result.dnl[k] = step / size - 1.0;
        result.inl[k] = (levels[k] - levels[0]) / size - k;
        if (!(step > 0.0))
            result.monotonic = false;
        if (std::fabs(result.dnl[k]) > std::fabs(result.dnl_worst)) {
            result.dnl_worst = result.dnl[k];
            result.dnl_code  = k;
        }
        if (std::fabs(result.inl[k]) > std::fabs(result.inl_worst)) {
            result.inl_worst = result.inl[k];
            result.inl_code  = k;
        }
    }
    return result;
}

size_t worst_dnl(const std::vector<DacLinearity>& dacs)
{
    if (dacs.empty())
        throw MeasureError("no DAC to compare");
    size_t worst = 0;
    for (size_t i = 1; i < dacs.size(); ++i)
        if (std::fabs(dacs[i].dnl_worst) > std::fabs(dacs[worst].dnl_worst))
            worst = i;
    return worst;
}

std::vector<double> read_state_sweep(const std::string& path, long count)
{
    std::vector<Waveform> columns = read_wrdata(path);
    if (columns.size() != 1)
        throw MeasureError(path + ": expected two columns (state, level)");
    const Waveform& sweep = columns[0];
    if (static_cast<long>(sweep.time.size()) != count)
        throw MeasureError(path + ": " + std::to_string(sweep.time.size()) + " states where " +
                           std::to_string(count) + " are expected");
    for (long k = 0; k < count; ++k)
        if (std::fabs(sweep.time[k] - k) > 1e-6)
            throw MeasureError(path + ": line " + std::to_string(k + 1) + " holds state " +
                               std::to_string(sweep.time[k]) + ", expected " + std::to_string(k));
    return sweep.value;
}

namespace {

long paired_count(const std::vector<double>& positive, const std::vector<double>& negative,
                  long codes)
{
    if (codes < 2)
        throw MeasureError("a paired sweep needs at least two codes");
    if (positive.size() != negative.size())
        throw MeasureError("the two outputs of a paired sweep hold " +
                           std::to_string(positive.size()) + " and " +
                           std::to_string(negative.size()) + " states");
    long states = static_cast<long>(positive.size());
    if (states == 0 || states % codes != 0)
        throw MeasureError("a paired sweep of " + std::to_string(states) +
                           " states is not whole pairs of " + std::to_string(codes) + " codes");
    return states / codes;
}

}  // namespace

std::vector<std::vector<double>> paired_levels(const std::vector<double>& positive,
                                               const std::vector<double>& negative, long codes)
{
    long                             pairs = paired_count(positive, negative, codes);
    std::vector<std::vector<double>> levels;
    for (long p = 0; p < pairs; ++p) {
        levels.emplace_back(positive.begin() + p * codes, positive.begin() + (p + 1) * codes);
        levels.emplace_back(negative.begin() + p * codes, negative.begin() + (p + 1) * codes);
    }
    return levels;
}

double output_resistance(const std::vector<double>& positive, const std::vector<double>& negative,
                         const std::vector<double>& supply, long codes)
{
    long pairs = paired_count(positive, negative, codes);
    if (supply.size() != positive.size())
        throw MeasureError("the supply current holds " + std::to_string(supply.size()) +
                           " states where the outputs hold " + std::to_string(positive.size()));

    double drop    = 0.0;
    double current = 0.0;
    for (long p = 0; p < pairs; ++p) {
        long first = p * codes;
        long last  = first + codes - 1;
        drop += positive[last] - positive[first] + negative[last] - negative[first];
        current += supply[last] - supply[first];
    }
    if (!std::isfinite(drop) || !std::isfinite(current) || !(std::fabs(current) > 0.0))
        throw MeasureError("the supply current does not change over the paired sweep");
    double resistance = drop / current;
    if (!(resistance > 0.0))
        throw MeasureError("the output resistance is not positive");
    return resistance;
}

}  // namespace measure
