// ============================================================================
// blocks.cpp
// Block-run data: trim curves, values and tap steps
// ============================================================================
#include "blocks.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace model {

using measure::MeasureError;

namespace {

std::string where(const std::string& path, long line)
{
    return path + ":" + std::to_string(line);
}

// Words of each line with its comment removed, blank lines skipped.
std::vector<std::pair<long, std::vector<std::string>>> read_lines(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open");
    std::vector<std::pair<long, std::vector<std::string>>> lines;
    std::string line;
    long        number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream       stream(line.substr(0, line.find('#')));
        std::vector<std::string> words;
        std::string              word;
        while (stream >> word)
            words.push_back(word);
        if (!words.empty())
            lines.emplace_back(number, words);
    }
    if (input.bad())
        throw MeasureError(path + ": read error");
    return lines;
}

double number(const std::string& word, const std::string& place)
{
    char*  stop  = nullptr;
    double value = std::strtod(word.c_str(), &stop);
    if (word.empty() || *stop != '\0' || !std::isfinite(value))
        throw MeasureError(place + ": not a finite number: '" + word + "'");
    return value;
}

int integer(const std::string& word, const std::string& place)
{
    double value = number(word, place);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw MeasureError(place + ": not an integer: '" + word + "'");
    return static_cast<int>(value);
}

// First time at which the wave crosses level, going its way.
double first_crossing(const std::vector<double>& wave, double dt, double level, bool rising)
{
    for (size_t i = 1; i < wave.size(); ++i) {
        bool before = rising ? wave[i - 1] < level : wave[i - 1] > level;
        bool after  = rising ? wave[i] >= level : wave[i] <= level;
        if (before && after)
            return dt * (i - 1 + (level - wave[i - 1]) / (wave[i] - wave[i - 1]));
    }
    throw MeasureError("step never crosses half its value");
}

}  // namespace

// ----------------------------------------------------------------------------
// Trim curves
// ----------------------------------------------------------------------------

TrimCurve::TrimCurve(std::vector<int> codes, std::vector<double> values, int top_code)
    : codes_(std::move(codes)), values_(std::move(values)), top_code_(top_code)
{
    if (top_code_ < 2)
        throw MeasureError("trim curve needs a top code of at least 2");
    if (codes_.size() != values_.size() || codes_.size() < 2)
        throw MeasureError("trim curve needs at least two codes with one value each");
    for (size_t i = 1; i < codes_.size(); ++i)
        if (codes_[i] <= codes_[i - 1])
            throw MeasureError("trim curve codes must rise");
    if (codes_.front() != 0 || codes_.back() != top_code_)
        throw MeasureError("trim curve must hold both end codes, 0 and " + std::to_string(top_code_));
    for (double value : values_)
        if (!std::isfinite(value))
            throw MeasureError("trim curve value is not finite");
}

double TrimCurve::at(double code) const
{
    if (codes_.empty())
        throw MeasureError("trim curve is empty");
    if (!(code >= 0.0 && code <= top_code_))
        throw MeasureError("code " + std::to_string(code) + " is outside the trim curve");
    size_t upper = std::upper_bound(codes_.begin(), codes_.end(), code) - codes_.begin();
    if (upper >= codes_.size())
        return values_.back();
    size_t lower    = upper - 1;
    double fraction = (code - codes_[lower]) / (codes_[upper] - codes_[lower]);
    return values_[lower] + fraction * (values_[upper] - values_[lower]);
}

double TrimCurve::range() const
{
    return std::min(reach_down(), reach_up());
}

double TrimCurve::largest_step() const
{
    double largest = 0.0;
    for (size_t i = 1; i < codes_.size(); ++i)
        largest = std::max(largest, std::fabs(values_[i] - values_[i - 1]) / (codes_[i] - codes_[i - 1]));
    return largest;
}

TrimCurve TrimCurve::relative_to(int code) const
{
    double              base = at(code);
    std::vector<double> values;
    for (double value : values_)
        values.push_back(value - base);
    return TrimCurve(codes_, values, top_code_);
}

TrimCurve read_trim_curve(const std::string& path, int top_code)
{
    std::vector<int>    codes;
    std::vector<double> values;
    for (const auto& [line, words] : read_lines(path)) {
        if (words.size() != 2)
            throw MeasureError(where(path, line) + ": expected code and value");
        codes.push_back(integer(words[0], where(path, line)));
        values.push_back(number(words[1], where(path, line)));
    }
    try {
        return TrimCurve(codes, values, top_code);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

std::map<std::string, double> read_values(const std::string& path)
{
    std::map<std::string, double> values;
    for (const auto& [line, words] : read_lines(path)) {
        if (words.size() != 2)
            throw MeasureError(where(path, line) + ": expected name and value");
        if (values.count(words[0]))
            throw MeasureError(where(path, line) + ": " + words[0] + " given twice");
        values[words[0]] = number(words[1], where(path, line));
    }
    return values;
}

double value_of(const std::map<std::string, double>& values, const std::string& name,
                const std::string& path)
{
    auto found = values.find(name);
    if (found == values.end())
        throw MeasureError(path + ": no value for " + name);
    return found->second;
}

// ----------------------------------------------------------------------------
// Sense path figures
// ----------------------------------------------------------------------------

SenseFigures sense_figures(double gain_direct, double threshold_direct, double gain_swapped,
                           double threshold_swapped)
{
    for (double value : {gain_direct, threshold_direct, gain_swapped, threshold_swapped})
        if (!std::isfinite(value))
            throw MeasureError("sense path figure is not finite");
    if (!(gain_direct > 0.0) || !(gain_swapped < 0.0))
        throw MeasureError("sense path gain must be positive direct and negative swapped");
    SenseFigures figures;
    figures.gain   = 0.5 * (gain_direct - gain_swapped);
    figures.offset = -0.5 * (gain_direct * threshold_direct + gain_swapped * threshold_swapped);
    figures.input_offset = (gain_direct * threshold_direct - gain_swapped * threshold_swapped) /
                           (gain_direct - gain_swapped);
    return figures;
}

// ----------------------------------------------------------------------------
// Tap steps
// ----------------------------------------------------------------------------

StepPlan read_step_plan(const std::string& path)
{
    StepPlan plan;
    bool     spacing = false, start = false, edge = false;
    for (const auto& [line, words] : read_lines(path)) {
        std::string place = where(path, line);
        if (words[0] == "spacing" && words.size() == 2) {
            plan.spacing = number(words[1], place);
            spacing      = true;
        } else if (words[0] == "channel_start" && words.size() == 2) {
            plan.channel_start = number(words[1], place);
            start              = true;
        } else if (words[0] == "edge" && words.size() == 2 &&
                   (words[1] == "rising" || words[1] == "falling")) {
            plan.falling = words[1] == "falling";
            edge         = true;
        } else if (words[0] == "step" && words.size() == 4) {
            plan.steps.push_back({integer(words[1], place), number(words[2], place),
                                  integer(words[3], place)});
        } else {
            throw MeasureError(place + ": expected spacing, channel_start, edge or step line");
        }
    }
    if (!spacing || !start || !edge || !(plan.spacing > 0.0))
        throw MeasureError(path + ": needs a positive spacing, a channel_start and an edge");
    return plan;
}

double TapStep::at(double tau) const
{
    if (value.empty())
        throw MeasureError("tap step is empty");
    if (tau <= 0.0)
        return 0.0;
    double position = tau / dt;
    size_t index    = static_cast<size_t>(position);
    if (index + 1 >= value.size())
        return value.back();
    double fraction = position - index;
    return value[index] + fraction * (value[index + 1] - value[index]);
}

std::vector<TapStep> split_tap_steps(const measure::Waveform& run,
                                     const measure::Waveform& channel, const StepPlan& plan,
                                     int taps, double dt, double length)
{
    run.validate("tap step run");
    channel.validate("channel step");
    if (!(dt > 0.0) || !(length > plan.spacing))
        throw MeasureError("tap steps need a positive grid and a length past the spacing");

    // every tap exactly once, in time order
    std::vector<TapStepTime> order = plan.steps;
    std::sort(order.begin(), order.end(),
              [](const TapStepTime& a, const TapStepTime& b) { return a.time < b.time; });
    std::set<int> seen;
    for (const TapStepTime& step : order) {
        if (step.tap < 0 || step.tap >= taps || !seen.insert(step.tap).second)
            throw MeasureError("step plan must hold every tap from 0 to " +
                               std::to_string(taps - 1) + " exactly once");
        if (step.code <= 0)
            throw MeasureError("tap " + std::to_string(step.tap) + " has no current in the run");
    }
    if (static_cast<int>(seen.size()) != taps)
        throw MeasureError("step plan must hold every tap exactly once");
    for (size_t i = 1; i < order.size(); ++i)
        if (order[i].time - order[i - 1].time < plan.spacing * (1 - 1e-9))
            throw MeasureError("two tap steps are closer than the spacing");

    // channel shape, 0 before its step and 1 when settled
    const double channel_final = channel.value.back();
    if (!(std::fabs(channel_final) > 0.0))
        throw MeasureError("channel step has no final value");
    auto shape = [&](double tau) {
        double t = tau + plan.channel_start;
        if (t <= channel.start())
            return 0.0;
        if (t >= channel.end())
            return 1.0;
        return channel.at(t) / channel_final;
    };
    double arrival = -1.0;
    for (double tau = 0.0; tau < channel.end(); tau += dt)
        if (shape(tau) > 1e-3) {
            arrival = tau;
            break;
        }
    if (arrival < 0.0)
        throw MeasureError("channel step never arrives");

    // The next tap reaches the far end no sooner than one spacing plus the
    // channel's own arrival, so each window ends there.
    const double window = plan.spacing + arrival;
    const size_t points = static_cast<size_t>(std::lround(window / dt)) + 1;
    const size_t total  = static_cast<size_t>(std::lround(length / dt)) + 1;
    if (order.back().time + window > run.end())
        throw MeasureError("tap step run ends before the last window");
    const double before = run.at(order.front().time);

    std::vector<TapStep> steps(taps);
    for (size_t i = 0; i < order.size(); ++i) {
        const TapStepTime& now = order[i];

        // run less the steps that came before
        std::vector<double> raw(points);
        for (size_t p = 0; p < points; ++p) {
            double tau = p * dt;
            double v   = run.at(now.time + tau) - before;
            for (size_t j = 0; j < i; ++j)
                v -= steps[order[j].tap].at(now.time - order[j].time + tau);
            raw[p] = v;
        }
        double end_value = raw.back();
        if (!(std::fabs(end_value) > 1e-9))
            throw MeasureError("tap " + std::to_string(now.tap) + " gives no step at the far end");

        // align the channel shape at the half-way crossing
        double shift = 0.0;
        for (int pass = 0; pass < 3; ++pass) {
            double tap_half = first_crossing(raw, dt, 0.5 * end_value, end_value > 0.0);
            double level    = 0.5 * shape(window - shift);
            double tau      = 0.0;
            while (shape(tau) < level)
                tau += dt / 8;
            shift = tap_half - tau;
        }
        double scale = end_value / shape(window - shift);

        TapStep& step = steps[now.tap];
        step.code     = now.code;
        step.dt       = dt;
        step.value.resize(total);
        for (size_t p = 0; p < total; ++p) {
            double tau    = p * dt;
            step.value[p] = p < points ? raw[p]
                                       : end_value + scale * (shape(tau - shift) - shape(window - shift));
        }
    }
    if (plan.falling)
        for (TapStep& step : steps)
            for (double& v : step.value)
                v = -v;
    return steps;
}

}  // namespace model
