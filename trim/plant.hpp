// ============================================================================
// plant.hpp
// Trim curve and chopped detector seen by one loop
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace trim {

class PlantError : public std::runtime_error {
public:
    explicit PlantError(const std::string& message) : std::runtime_error(message) {}
};

struct CurvePoint {
    int    code;
    double residual;
};

// The residual r rises with the code. With chop = 0 the detector decides 1
// when r + offset_direct > 0, with chop = 1 when offset_swapped - r > 0.
class Plant {
public:
    Plant(std::vector<CurvePoint> curve, double offset_direct, double offset_swapped, int top_code);

    // Straight line through the measured points, held flat past the ends
    double residual(int code) const;
    bool   decision(int code, bool chop) const;

    int top_code() const { return top_code_; }

private:
    std::vector<CurvePoint> curve_;
    double                  offset_direct_;
    double                  offset_swapped_;
    int                     top_code_;
};

// Lines "code residual", at least two, codes rising and covering 0 and the
// top code; '#' starts a comment.
std::vector<CurvePoint> read_curve(const std::string& path);

// Ideal loop: code minus mid-scale in LSB, half an LSB of detector offset,
// so the two searches end one code apart around mid-scale
Plant ideal_plant(int top_code);

}  // namespace trim
