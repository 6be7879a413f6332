// ------------------------------------------------------------------
// preset.cpp
// FFE tap codes for the best far-end eye
// ------------------------------------------------------------------
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

// ------------------------------------------------------------------
// Tap set
// ------------------------------------------------------------------
constexpr int kTaps      = 6;
constexpr int kMaxCode   = 31;
constexpr int kBudget    = 744;                                  // codes x mA, 24 mA in all
constexpr std::array<int, kTaps>  kFullScale = {6, 20, 12, 6, 6, 6};  // mA
constexpr std::array<int, kTaps>  kDelay     = {-1, 0, 1, 2, 3, 4};   // UI
const std::array<const char *, kTaps> kName  = {"pre", "main", "post1", "post2", "post3", "post4"};

using Preset = std::array<int, kTaps>;  // signed codes

struct Pulse {
    int first = 0;                      // UI index of the first sample, main cursor at 0
    std::vector<double> value;          // mV per mA of tap current

    double at(int index) const {
        int offset = index - first;
        return (offset < 0 || offset >= static_cast<int>(value.size())) ? 0.0 : value[offset];
    }
};

bool legal(const Preset &preset) {
    int sum = 0;
    for (int k = 0; k < kTaps; ++k)
        sum += kFullScale[k] * std::abs(preset[k]);
    return sum <= kBudget;
}

// Peak-distortion eye height at the cursor: twice the main cursor less every ISI term.
double eye_height(const Pulse &pulse, const Preset &preset) {
    int last = pulse.first + static_cast<int>(pulse.value.size()) - 1;
    double cursor = 0.0;
    double isi = 0.0;
    for (int m = pulse.first + kDelay.front(); m <= last + kDelay.back(); ++m) {
        double y = 0.0;
        for (int k = 0; k < kTaps; ++k)
            y += preset[k] * kFullScale[k] / double(kMaxCode) * pulse.at(m - kDelay[k]);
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
    int rows = last - pulse.first + kTaps;
    std::vector<std::array<double, kTaps>> matrix(rows);
    std::vector<double> target(rows, 0.0);
    for (int r = 0; r < rows; ++r) {
        int m = pulse.first + kDelay.front() + r;
        for (int k = 0; k < kTaps; ++k)
            matrix[r][k] = pulse.at(m - kDelay[k]);
        target[r] = (m == 0) ? 1.0 : 0.0;
    }

    // normal equations, Gaussian elimination with pivoting
    double normal[kTaps][kTaps + 1] = {};
    for (int r = 0; r < rows; ++r)
        for (int i = 0; i < kTaps; ++i) {
            for (int j = 0; j < kTaps; ++j)
                normal[i][j] += matrix[r][i] * matrix[r][j];
            normal[i][kTaps] += matrix[r][i] * target[r];
        }
    for (int i = 0; i < kTaps; ++i) {
        int pivot = i;
        for (int j = i + 1; j < kTaps; ++j)
            if (std::fabs(normal[j][i]) > std::fabs(normal[pivot][i]))
                pivot = j;
        for (int j = 0; j <= kTaps; ++j)
            std::swap(normal[i][j], normal[pivot][j]);
        for (int j = 0; j < kTaps; ++j) {
            if (j == i)
                continue;
            double factor = normal[j][i] / normal[i][i];
            for (int c = i; c <= kTaps; ++c)
                normal[j][c] -= factor * normal[i][c];
        }
    }
    std::array<double, kTaps> current;  // mA, arbitrary scale
    double used = 0.0;
    for (int k = 0; k < kTaps; ++k) {
        current[k] = normal[k][kTaps] / normal[k][k];
        used += std::fabs(current[k]);
    }

    Preset preset{};
    double scale = 24.0 / used;
    for (int k = 0; k < kTaps; ++k) {
        int code = static_cast<int>(std::lround(current[k] * scale * kMaxCode / kFullScale[k]));
        preset[k] = std::clamp(code, -kMaxCode, kMaxCode);
    }
    while (!legal(preset)) {
        int widest = 0;
        for (int k = 1; k < kTaps; ++k)
            if (kFullScale[k] * std::abs(preset[k]) > kFullScale[widest] * std::abs(preset[widest]))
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
    for (int k = 0; k < kTaps; ++k)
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
    for (int k = 0; k < kTaps; ++k)
        combinations *= 2 * kReach + 1;
    for (int index = 0; index < combinations; ++index) {
        Preset trial = centre;
        int rest = index;
        for (int k = 0; k < kTaps; ++k) {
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
    if (argc != 2) {
        std::fprintf(stderr, "usage: preset PULSE_SAMPLES\n");
        return 2;
    }
    Pulse pulse;
    if (!read_pulse(argv[1], pulse)) {
        std::fprintf(stderr, "preset: cannot read pulse samples from %s\n", argv[1]);
        return 1;
    }

    Preset main_only{};
    main_only[1] = kMaxCode;
    Preset from_main = search(pulse, main_only);
    Preset from_zero_forcing = search(pulse, zero_forcing(pulse));
    Preset best = eye_height(pulse, from_zero_forcing) > eye_height(pulse, from_main)
                      ? from_zero_forcing
                      : from_main;

    for (int k = 0; k < kTaps; ++k)
        std::printf("%-6s %d %2d\n", kName[k], best[k] < 0 ? 1 : 0, std::abs(best[k]));
    std::printf("eye_height_mv %.1f\n", eye_height(pulse, best));
    return 0;
}
