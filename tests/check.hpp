// Test case harness
#pragma once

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

// Print the tally line that tests/run reads and give the exit status
inline int summary()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check
