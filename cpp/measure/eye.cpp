// ============================================================================
// eye.cpp
// NRZ eye opening, alignment and bit check
// ============================================================================
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace measure {

namespace {

void check_settings(const Waveform& wave, const std::vector<int>& bits,
                    const LaneSettings& settings)
{
    if (!(settings.ui > 0.0) || !std::isfinite(settings.ui))
        throw MeasureError("unit interval must be positive");
    if (settings.max_latency < 0)
        throw MeasureError("maximum latency must not be negative");
    if (settings.align_phases < 2)
        throw MeasureError("at least two alignment phases are needed");
    if (!(settings.phase_step > 0.0) || settings.phase_step > settings.ui / 4)
        throw MeasureError("eye phase step must be positive and at most a quarter UI");
    if (bits.empty())
        throw MeasureError("no sent bits");
    check_window(wave, settings.from, settings.to, "lane waveform");
}

// First and last slot whose sample lies inside [from + before, to - after].
bool slot_range(double ui, double from, double to, double phase, double before, double after,
                long& first, long& last)
{
    first = static_cast<long>(std::ceil((from + before - phase) / ui - 1e-9));
    last  = static_cast<long>(std::floor((to - after - phase) / ui + 1e-9));
    while (first * ui + phase - before < from)
        ++first;
    while (last * ui + phase + after > to)
        --last;
    return last >= first;
}

struct Decisions {
    long             first = 0;
    std::vector<int> high;
};

Decisions decide(const Waveform& wave, double ui, double from, double to, double phase)
{
    Decisions result;
    long      last = 0;
    if (!slot_range(ui, from, to, phase, 0.0, 0.0, result.first, last))
        return result;
    result.high.reserve(last - result.first + 1);
    for (long k = result.first; k <= last; ++k)
        result.high.push_back(wave.at(k * ui + phase) > 0.0 ? 1 : 0);
    return result;
}

// Score of one latency: matches minus mismatches over the overlap.
void score_latency(const Decisions& decisions, const std::vector<int>& bits, int latency,
                   long& checked, long& errors)
{
    long count = static_cast<long>(decisions.high.size());
    long nbits = static_cast<long>(bits.size());
    long begin = std::max(0L, latency - decisions.first);
    long end   = std::min(count, nbits + latency - decisions.first);
    checked    = 0;
    errors     = 0;
    for (long i = begin; i < end; ++i) {
        errors += decisions.high[i] != bits[decisions.first + i - latency];
        ++checked;
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Alignment
// ----------------------------------------------------------------------------

Alignment align_at_phase(const Waveform& wave, const std::vector<int>& bits,
                         const LaneSettings& settings, double phase, int preferred_latency)
{
    Decisions decisions = decide(wave, settings.ui, settings.from, settings.to, phase);
    if (decisions.high.empty())
        throw MeasureError("no unit interval is sampled inside the window");

    Alignment best;
    best.phase     = phase;
    long best_score = std::numeric_limits<long>::min();
    bool found      = false;

    auto consider = [&](int latency) {
        long checked = 0, errors = 0;
        score_latency(decisions, bits, latency, checked, errors);
        if (checked == 0)
            return;
        long score = checked - 2 * errors;
        bool better = !found || score > best_score ||
                      (score == best_score && latency == preferred_latency);
        if (better) {
            found         = true;
            best_score    = score;
            best.latency  = latency;
            best.checked  = checked;
            best.errors   = errors;
        }
    };

    // preferred latency first so that it wins a tie
    if (preferred_latency != std::numeric_limits<int>::min())
        consider(preferred_latency);
    for (int latency = 0; latency <= settings.max_latency; ++latency)
        if (latency != preferred_latency)
            consider(latency);

    if (!found) {
        std::ostringstream message;
        message << "sent bits do not overlap the window at any latency from 0 to "
                << settings.max_latency << " UI";
        throw MeasureError(message.str());
    }
    return best;
}

// ----------------------------------------------------------------------------
// Eye
// ----------------------------------------------------------------------------

double opening_at(const Waveform& wave, const std::vector<int>& bits, double ui, double from,
                  double to, int latency, double phase)
{
    long first = 0, last = 0;
    if (!slot_range(ui, from, to, phase, 0.0, 0.0, first, last))
        throw MeasureError("no unit interval is sampled inside the window");

    double low_one   = std::numeric_limits<double>::infinity();
    double high_zero = -std::numeric_limits<double>::infinity();
    long   nbits     = static_cast<long>(bits.size());
    for (long k = first; k <= last; ++k) {
        long index = k - latency;
        if (index < 0 || index >= nbits)
            continue;
        double v = wave.at(k * ui + phase);
        if (bits[index])
            low_one = std::min(low_one, v);
        else
            high_zero = std::max(high_zero, v);
    }
    if (!std::isfinite(low_one) || !std::isfinite(high_zero))
        throw MeasureError("window holds no sent 1 or no sent 0 at this alignment");
    return low_one - high_zero;
}

Eye measure_eye(const Waveform& wave, const std::vector<int>& bits, const LaneSettings& settings,
                int latency, double start_phase)
{
    check_settings(wave, bits, settings);
    const double ui    = settings.ui;
    const int    steps = static_cast<int>(std::lround(ui / settings.phase_step));
    const double step  = ui / steps;

    // Slots sampled at every offset of the scan
    long first = 0, last = 0;
    if (!slot_range(ui, settings.from, settings.to, start_phase, ui, ui, first, last))
        throw MeasureError("window is shorter than the three UI an eye scan needs");

    std::vector<long> ones, zeros;
    for (long k = first; k <= last; ++k) {
        long index = k - latency;
        if (index < 0 || index >= static_cast<long>(bits.size()))
            continue;
        (bits[index] ? ones : zeros).push_back(k);
    }
    if (ones.empty() || zeros.empty())
        throw MeasureError("window holds no sent 1 or no sent 0 at the chosen alignment");

    auto opening = [&](double offset) {
        double low_one   = std::numeric_limits<double>::infinity();
        double high_zero = -std::numeric_limits<double>::infinity();
        for (long k : ones)
            low_one = std::min(low_one, wave.at(k * ui + start_phase + offset));
        for (long k : zeros)
            high_zero = std::max(high_zero, wave.at(k * ui + start_phase + offset));
        return low_one - high_zero;
    };

    // Scan offsets -ui .. +ui, walking each slot once through the waveform
    const int           points = 2 * steps + 1;
    std::vector<double> offsets(points), openings(points);
    std::vector<double> low_one(points, std::numeric_limits<double>::infinity());
    std::vector<double> high_zero(points, -std::numeric_limits<double>::infinity());
    for (int i = 0; i < points; ++i)
        offsets[i] = (i - steps) * step;
    for (int kind = 0; kind < 2; ++kind) {
        for (long k : kind ? ones : zeros) {
            double origin = k * ui + start_phase;
            size_t cursor = std::upper_bound(wave.time.begin(), wave.time.end(), origin - ui) -
                            wave.time.begin();
            cursor = cursor > 0 ? cursor - 1 : 0;
            for (int i = 0; i < points; ++i) {
                double v = wave.at_walk(origin + offsets[i], cursor);
                if (kind)
                    low_one[i] = std::min(low_one[i], v);
                else
                    high_zero[i] = std::max(high_zero[i], v);
            }
        }
    }
    for (int i = 0; i < points; ++i)
        openings[i] = low_one[i] - high_zero[i];

    // Best phase within half a UI of the start
    int best = steps;
    for (int i = steps / 2; i <= steps + steps / 2; ++i)
        if (openings[i] > openings[best])
            best = i;

    Eye eye;
    eye.ones  = static_cast<long>(ones.size());
    eye.zeros = static_cast<long>(zeros.size());
    double centre = offsets[best];

    if (openings[best] > 0.0) {
        int left = best, right = best;
        while (left > 0 && openings[left - 1] > 0.0)
            --left;
        while (right + 1 < points && openings[right + 1] > 0.0)
            ++right;

        // Edges interpolated to the zero of the opening
        double left_edge = offsets[left];
        if (left > 0)
            left_edge = offsets[left - 1] +
                        step * (0.0 - openings[left - 1]) / (openings[left] - openings[left - 1]);
        double right_edge = offsets[right];
        if (right + 1 < points)
            right_edge = offsets[right] +
                         step * openings[right] / (openings[right] - openings[right + 1]);

        if (right_edge - left_edge >= ui) {
            // No transition closes the eye inside the scan
            eye.width_ui = 1.0;
        } else {
            eye.width_ui = (right_edge - left_edge) / ui;
            centre       = 0.5 * (left_edge + right_edge);
        }
        eye.left_edge  = start_phase + left_edge;
        eye.right_edge = start_phase + right_edge;
    } else {
        eye.width_ui   = 0.0;
        eye.left_edge  = start_phase + centre;
        eye.right_edge = start_phase + centre;
    }
    eye.height = opening(centre);

    // Fold the centre into [0, ui) and carry the slot into the latency
    double phase = start_phase + centre;
    int    shift = static_cast<int>(std::floor(phase / ui));
    eye.phase    = phase - shift * ui;
    if (eye.phase >= ui) {
        eye.phase -= ui;
        ++shift;
    }
    eye.latency     = latency + shift;
    eye.left_edge  -= shift * ui;
    eye.right_edge -= shift * ui;
    return eye;
}

// ----------------------------------------------------------------------------
// Lane
// ----------------------------------------------------------------------------

LaneResult check_lane(const Waveform& wave, const std::vector<int>& bits,
                      const LaneSettings& settings)
{
    check_settings(wave, bits, settings);
    const int    count = settings.align_phases;
    const double ui    = settings.ui;

    // Alignment at every trial phase
    std::vector<Alignment> trials;
    for (int i = 0; i < count; ++i)
        trials.push_back(align_at_phase(wave, bits, settings, i * ui / count));

    auto score = [](const Alignment& a) { return a.checked - 2 * a.errors; };
    long best_score = score(trials[0]);
    for (const Alignment& a : trials)
        best_score = std::max(best_score, score(a));

    // Middle of the longest circular run of best phases
    int run_start = 0, run_length = 0;
    for (int i = 0; i < count; ++i) {
        if (score(trials[i]) != best_score)
            continue;
        int length = 0;
        while (length < count && score(trials[(i + length) % count]) == best_score)
            ++length;
        if (length > run_length) {
            run_start  = i;
            run_length = length;
        }
    }
    const Alignment& start = trials[(run_start + run_length / 2) % count];

    LaneResult result;
    result.eye   = measure_eye(wave, bits, settings, start.latency, start.phase);
    result.check = align_at_phase(wave, bits, settings, result.eye.phase, result.eye.latency);
    return result;
}

}  // namespace measure
