// ============================================================================
// check.hpp
// Pass and fail tally of the unit tests
// ============================================================================
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void report(const std::string& name, bool ok, const std::string& detail)
{
    std::printf("%s  %s  %s\n", ok ? "pass" : "FAIL", name.c_str(), detail.c_str());
    (ok ? passed : failed)++;
}

inline std::string format(const char* pattern, double a, double b = 0.0)
{
    char text[160];
    std::snprintf(text, sizeof text, pattern, a, b);
    return text;
}

inline void near(const std::string& name, double value, double expected, double tolerance)
{
    report(name, std::fabs(value - expected) <= tolerance,
           format("got %.6g, expected %.6g", value, expected));
}

inline void equal(const std::string& name, long value, long expected)
{
    report(name, value == expected,
           "got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

// A case whose body throws counts as failed
inline void case_body(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
    } catch (const std::exception& error) {
        report(name, false, std::string("unexpected error: ") + error.what());
    }
}

// Passes only when the body throws one of the Expected error types
template <typename... Expected>
void fails_with(const std::string& name, const std::function<void()>& body)
{
    try {
        body();
        report(name, false, "no error raised");
    } catch (const std::exception& error) {
        bool expected = (... || (dynamic_cast<const Expected*>(&error) != nullptr));
        report(name, expected, std::string(expected ? "error: " : "wrong error type: ") + error.what());
    }
}

inline int summary()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check
