// ------------------------------------------------------------------
// preset.cpp
// FFE tap codes for the best far-end eye
// ------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "../measure/taps.hpp"
#include "../measure/waveform.hpp"

// ------------------------------------------------------------------
// Tap set
// ------------------------------------------------------------------
constexpr int    kMaxCode  = 31;
constexpr double kBudgetMa = 24.0;      // summed tap current of a preset

std::vector<measure::Tap> taps;         // from the tap table, driver port order

using Preset = std::vector<int>;        // signed codes

struct Pulse {
    int first = 0;                      // UI index of the first sample, main cursor at 0
    std::vector<double> value;          // mV per mA of tap current

    double at(int index) const {
        int offset = index - first;
        return (offset < 0 || offset >= static_cast<int>(value.size())) ? 0.0 : value[offset];
    }
};

int tap_count() { return static_cast<int>(taps.size()); }

double tap_current_ma(const Preset &preset, int k) {
    return taps[k].full_scale_ma * std::abs(preset[k]) / kMaxCode;
}

bool legal(const Preset &preset) {
    double sum = 0.0;
    for (int k = 0; k < tap_count(); ++k)
        sum += tap_current_ma(preset, k);
    return sum <= kBudgetMa + 1e-9;
}

int earliest_delay() {
    int delay = 0;
    for (const measure::Tap &tap : taps)
        delay = std::min(delay, tap.delay_ui);
    return delay;
}

int latest_delay() {
    int delay = 0;
    for (const measure::Tap &tap : taps)
        delay = std::max(delay, tap.delay_ui);
    return delay;
}

// Peak-distortion eye height at the cursor: twice the main cursor less every ISI term.
double eye_height(const Pulse &pulse, const Preset &preset) {
    int last = pulse.first + static_cast<int>(pulse.value.size()) - 1;
    double cursor = 0.0;
    double isi = 0.0;
    for (int m = pulse.first + earliest_delay(); m <= last + latest_delay(); ++m) {
        double y = 0.0;
        for (int k = 0; k < tap_count(); ++k)
            y += preset[k] * taps[k].full_scale_ma / kMaxCode * pulse.at(m - taps[k].delay_ui);
        if (m == 0)
            cursor = y;
        else
            isi += std::fabs(y);
    }
    return 2.0 * (cursor - isi);
}

// ------------------------------------------------------------------
// Start point: least-squares zero forcing, scaled to the budget
// ------------------------------------------------------------------
Preset zero_forcing(const Pulse &pulse) {
    int last = pulse.first + static_cast<int>(pulse.value.size()) - 1;
    const int count = tap_count();
    int rows = last - pulse.first + latest_delay() - earliest_delay() + 1;
    std::vector<std::vector<double>> matrix(rows, std::vector<double>(count));
    std::vector<double> target(rows, 0.0);
    for (int r = 0; r < rows; ++r) {
        int m = pulse.first + earliest_delay() + r;
        for (int k = 0; k < count; ++k)
            matrix[r][k] = pulse.at(m - taps[k].delay_ui);
        target[r] = (m == 0) ? 1.0 : 0.0;
    }

    // normal equations, Gaussian elimination with pivoting
    std::vector<std::vector<double>> normal(count, std::vector<double>(count + 1, 0.0));
    for (int r = 0; r < rows; ++r)
        for (int i = 0; i < count; ++i) {
            for (int j = 0; j < count; ++j)
                normal[i][j] += matrix[r][i] * matrix[r][j];
            normal[i][count] += matrix[r][i] * target[r];
        }
    for (int i = 0; i < count; ++i) {
        int pivot = i;
        for (int j = i + 1; j < count; ++j)
            if (std::fabs(normal[j][i]) > std::fabs(normal[pivot][i]))
                pivot = j;
        std::swap(normal[i], normal[pivot]);
        for (int j = 0; j < count; ++j) {
            if (j == i)
                continue;
            double factor = normal[j][i] / normal[i][i];
            for (int c = i; c <= count; ++c)
                normal[j][c] -= factor * normal[i][c];
        }
    }
    std::vector<double> current(count);  // mA, arbitrary scale
    double used = 0.0;
    for (int k = 0; k < count; ++k) {
        current[k] = normal[k][count] / normal[k][k];
        used += std::fabs(current[k]);
    }

    Preset preset(count, 0);
    double scale = kBudgetMa / used;
    for (int k = 0; k < count; ++k) {
        int code = static_cast<int>(std::lround(current[k] * scale * kMaxCode / taps[k].full_scale_ma));
        preset[k] = std::clamp(code, -kMaxCode, kMaxCode);
    }
    while (!legal(preset)) {
        int widest = 0;
        for (int k = 1; k < count; ++k)
            if (tap_current_ma(preset, k) > tap_current_ma(preset, widest))
                widest = k;
        preset[widest] -= (preset[widest] > 0) ? 1 : -1;
    }
    return preset;
}

// ------------------------------------------------------------------
// Search: one tap at a time, then every tap within two codes
// ------------------------------------------------------------------
bool coordinate_pass(const Pulse &pulse, Preset &best, double &best_eye) {
    bool moved = false;
    for (int k = 0; k < tap_count(); ++k)
        for (int code = -kMaxCode; code <= kMaxCode; ++code) {
            Preset trial = best;
            trial[k] = code;
            if (!legal(trial))
                continue;
            double eye = eye_height(pulse, trial);
            if (eye > best_eye + 1e-9) {
                best = trial;
                best_eye = eye;
                moved = true;
            }
        }
    return moved;
}

bool neighbourhood_pass(const Pulse &pulse, Preset &best, double &best_eye) {
    constexpr int kReach = 2;
    const Preset centre = best;
    bool moved = false;
    int combinations = 1;
    for (int k = 0; k < tap_count(); ++k)
        combinations *= 2 * kReach + 1;
    for (int index = 0; index < combinations; ++index) {
        Preset trial = centre;
        int rest = index;
        for (int k = 0; k < tap_count(); ++k) {
            trial[k] += rest % (2 * kReach + 1) - kReach;
            rest /= 2 * kReach + 1;
        }
        if (std::any_of(trial.begin(), trial.end(), [](int c) { return std::abs(c) > kMaxCode; }))
            continue;
        if (!legal(trial))
            continue;
        double eye = eye_height(pulse, trial);
        if (eye > best_eye + 1e-9) {
            best = trial;
            best_eye = eye;
            moved = true;
        }
    }
    return moved;
}

Preset search(const Pulse &pulse, const Preset &start) {
    Preset best = start;
    double best_eye = eye_height(pulse, best);
    while (coordinate_pass(pulse, best, best_eye) || neighbourhood_pass(pulse, best, best_eye)) {
    }
    return best;
}

// ------------------------------------------------------------------
// Input and output
// ------------------------------------------------------------------
bool read_pulse(const char *path, Pulse &pulse) {
    std::ifstream file(path);
    if (!file)
        return false;
    std::map<int, double> samples;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        int index;
        double value;
        if (!(fields >> index >> value))
            return false;
        samples[index] = value;
    }
    if (samples.empty() || samples.count(0) == 0)
        return false;
    pulse.first = samples.begin()->first;
    for (int index = pulse.first; index <= samples.rbegin()->first; ++index) {
        if (samples.count(index) == 0)
            return false;
        pulse.value.push_back(samples[index]);
    }
    return true;
}

int main(int argc, char **argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: preset TAP_TABLE PULSE_SAMPLES\n");
        return 2;
    }
    try {
        taps = measure::read_taps(argv[1]);
    } catch (const measure::MeasureError &error) {
        std::fprintf(stderr, "preset: %s\n", error.what());
        return 1;
    }
    Pulse pulse;
    if (!read_pulse(argv[2], pulse)) {
        std::fprintf(stderr, "preset: cannot read pulse samples from %s\n", argv[2]);
        return 1;
    }

    Preset main_only(tap_count(), 0);
    for (int k = 0; k < tap_count(); ++k)
        if (taps[k].delay_ui == 0)
            main_only[k] = kMaxCode;
    Preset from_main = search(pulse, main_only);
    Preset from_zero_forcing = search(pulse, zero_forcing(pulse));
    Preset best = eye_height(pulse, from_zero_forcing) > eye_height(pulse, from_main)
                      ? from_zero_forcing
                      : from_main;

    for (int k = 0; k < tap_count(); ++k)
        std::printf("%-6s %d %2d\n", taps[k].name.c_str(), best[k] < 0 ? 1 : 0, std::abs(best[k]));
    std::printf("eye_height_mv %.1f\n", eye_height(pulse, best));
    return 0;
}
