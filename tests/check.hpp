// Test case harness
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

// Run one case, which returns an empty string when it passes
inline void run(const std::string &name, const std::function<std::string()> &body)
{
    std::string problem;
    try {
        problem = body();
    } catch (const std::exception &error) {
        problem = std::string("exception: ") + error.what();
    }
    if (problem.empty()) {
        ++passed;
        std::printf("PASS %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL %s: %s\n", name.c_str(), problem.c_str());
    }
    std::fflush(stdout);
}

// Say how a figure misses its expected value, or nothing when it is within the tolerance
inline std::string differs(const char *what, double got, double want, double tolerance)
{
    if (std::fabs(got - want) <= tolerance)
        return "";
    char text[160];
    std::snprintf(text, sizeof text, "%s: got %.6g, expected %.6g", what, got, want);
    return text;
}

// Print the tally line that tests/run reads and give the exit status
inline int summary()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check
