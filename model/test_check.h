// Small checker for the model's tests
#pragma once

#include <cmath>
#include <cstdio>
#include <string>

namespace check {

inline int failures = 0;

inline void that(bool ok, const std::string& what) {
    std::printf("%s %s\n", ok ? "ok  " : "FAIL", what.c_str());
    failures += !ok;
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    char text[160];
    std::snprintf(text, sizeof text, " (%.6g, expected %.6g +- %.3g)", value, expected, tolerance);
    that(std::fabs(value - expected) <= tolerance, what + text);
}

inline int result() {
    std::printf("%d failed\n", failures);
    return failures ? 1 : 0;
}

}
