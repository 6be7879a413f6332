// ============================================================================
// plant.cpp
// Trim curve and chopped detector seen by one loop
// ============================================================================
#include "plant.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace trim {

Plant::Plant(std::vector<CurvePoint> curve, double offset_direct, double offset_swapped, int top_code)
    : curve_(std::move(curve)), offset_direct_(offset_direct), offset_swapped_(offset_swapped),
      top_code_(top_code)
{
    if (curve_.size() < 2)
        throw PlantError("the curve needs at least two points");
    for (size_t i = 0; i < curve_.size(); ++i) {
        if (!std::isfinite(curve_[i].residual))
            throw PlantError("the curve holds a value that is not a number");
        if (i > 0 && curve_[i].code <= curve_[i - 1].code)
            throw PlantError("curve codes must rise");
    }
    if (curve_.front().code != 0 || curve_.back().code != top_code_)
        throw PlantError("the curve must run from code 0 to code " + std::to_string(top_code_));
    if (!std::isfinite(offset_direct_) || !std::isfinite(offset_swapped_))
        throw PlantError("a detector offset is not a number");
}

double Plant::residual(int code) const
{
    if (code <= curve_.front().code)
        return curve_.front().residual;
    for (size_t i = 1; i < curve_.size(); ++i) {
        const CurvePoint& low  = curve_[i - 1];
        const CurvePoint& high = curve_[i];
        if (code <= high.code)
            return low.residual + (high.residual - low.residual) * (code - low.code) / (high.code - low.code);
    }
    return curve_.back().residual;
}

bool Plant::decision(int code, bool chop) const
{
    double r = residual(code);
    return chop ? offset_swapped_ - r > 0.0 : r + offset_direct_ > 0.0;
}

std::vector<CurvePoint> read_curve(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw PlantError(path + ": cannot open");

    std::vector<CurvePoint> curve;
    std::string             line;
    int                     number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string text = line.substr(0, line.find('#'));
        std::istringstream words(text);
        std::string first;
        if (!(words >> first))
            continue;

        std::istringstream fields(text);
        CurvePoint point;
        std::string rest;
        if (!(fields >> point.code >> point.residual) || (fields >> rest))
            throw PlantError(path + ":" + std::to_string(number) + ": expected 'code residual': " + line);
        curve.push_back(point);
    }
    if (curve.empty())
        throw PlantError(path + ": no curve points");
    return curve;
}

Plant ideal_plant(int top_code)
{
    double mid = (top_code + 1) / 2;
    return Plant({{0, -mid}, {top_code, top_code - mid}}, 0.5, 0.5, top_code);
}

}  // namespace trim
