// PRBS31 tests
#include "check.hpp"
#include "prbs31.hpp"

#include <chrono>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using check::run;

std::string bits_text(const std::vector<std::uint8_t> &bits)
{
    std::string text;
    for (auto bit : bits)
        text += bit ? '1' : '0';
    return text;
}

std::string first_recurrence_break(const std::vector<std::uint8_t> &bits)
{
    for (std::size_t n = 31; n < bits.size(); ++n)
        if (bits[n] != (bits[n - 28] ^ bits[n - 31]))
            return "b(n) != b(n-28) xor b(n-31) at n = " + std::to_string(n);
    return "";
}

std::string compare_states(std::uint32_t stepped, std::uint32_t jumped, const std::string &where)
{
    if (stepped == jumped)
        return "";
    char text[96];
    std::snprintf(text, sizeof text, "%s: stepped %08x, jumped %08x", where.c_str(), stepped, jumped);
    return text;
}

}  // namespace

int main()
{
    // Seed and first bits
    run("seed: the all-ones state comes out as 31 ones first", [] {
        prbs::Prbs31 generator;
        if (generator.state() != 0x7fffffffu)
            return std::string("default seed is not all ones");
        return std::string();
    });

    run("seed: first 125 bits match the recurrence worked by hand", [] {
        // Runs from the all-ones seed: 31 ones, 28 zeros, 3 ones, 25 zeros,
        // 6 ones, 22 zeros, 3 ones, 3 zeros, 3 ones, 1 zero.
        const std::vector<std::pair<char, int>> runs = {
            {'1', 31}, {'0', 28}, {'1', 3}, {'0', 25}, {'1', 6},
            {'0', 22}, {'1', 3},  {'0', 3}, {'1', 3},  {'0', 1}};
        std::string expected;
        for (const auto &run_length : runs)
            expected += std::string(static_cast<std::size_t>(run_length.second), run_length.first);
        const std::string got = bits_text(prbs::sequence(0, expected.size()));
        if (got != expected)
            return "got " + got;
        return std::string();
    });

    run("seed: a zero seed is refused", [] {
        try {
            prbs::Prbs31 generator(0);
        } catch (const std::invalid_argument &) {
            return std::string();
        }
        return std::string("zero seed accepted");
    });

    run("seed: a state wider than 31 bits is refused", [] {
        try {
            prbs::Prbs31 generator(0x80000001u);
        } catch (const std::invalid_argument &) {
            return std::string();
        }
        return std::string("32-bit seed accepted");
    });

    run("seed: a single-one seed steps and jumps alike", [] {
        prbs::Prbs31 stepped(1u << 6);
        prbs::Prbs31 jumped(1u << 6);
        for (int i = 0; i < 5000; ++i)
            stepped.next();
        jumped.jump(5000);
        return compare_states(stepped.state(), jumped.state(), "5000 bits");
    });

    // Recurrence
    run("recurrence: holds over 10^6 bits from the seed", [] {
        return first_recurrence_break(prbs::sequence(0, 1000000));
    });

    run("recurrence: holds over 10^6 bits from the pin start", [] {
        return first_recurrence_break(prbs::sequence(prbs::pin_start, 1000000));
    });

    // Jump-ahead
    run("jump: equals stepping for 0 to 70 and 1000, 10^4, 65537", [] {
        const std::vector<std::uint64_t> counts = {1000, 10000, 65537};
        prbs::Prbs31 stepped;
        std::uint64_t position = 0;
        auto check = [&](std::uint64_t count) {
            while (position < count) {
                stepped.next();
                ++position;
            }
            prbs::Prbs31 jumped;
            jumped.jump(count);
            return compare_states(stepped.state(), jumped.state(), "N = " + std::to_string(count));
        };
        for (std::uint64_t count = 0; count <= 70; ++count)
            if (auto problem = check(count); !problem.empty())
                return problem;
        for (auto count : counts)
            if (auto problem = check(count); !problem.empty())
                return problem;
        return std::string();
    });

    run("jump: chained jumps equal one jump", [] {
        prbs::Prbs31 chained;
        chained.jump(12345);
        chained.jump(prbs::pin_start);
        chained.jump(3u << 27);
        prbs::Prbs31 single;
        single.jump(12345 + prbs::pin_start + (3u << 27));
        return compare_states(chained.state(), single.state(), "12345 + 10^4 + 3*2^27");
    });

    run("jump: equals stepping 2^27 bits, checked at three points", [] {
        const auto start = std::chrono::steady_clock::now();
        const std::uint64_t offset = prbs::lane_offset;
        const std::vector<std::uint64_t> points = {offset - 1, offset, offset + 1000};
        prbs::Prbs31 stepped;
        std::uint64_t position = 0;
        for (auto point : points) {
            while (position < point) {
                stepped.next();
                ++position;
            }
            prbs::Prbs31 jumped;
            jumped.jump(point);
            if (auto problem = compare_states(stepped.state(), jumped.state(),
                                              "N = " + std::to_string(point));
                !problem.empty())
                return problem;
        }
        const double seconds =
            std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::printf("     stepped 2^27 + 1000 bits in %.2f s\n", seconds);
        return std::string();
    });

    // Period
    run("period: x^(2^31-1) is 1 mod the polynomial, so the period is 2^31-1", [] {
        // 2^31-1 is prime, so a period dividing it and not 1 is the whole of it.
        if (prbs::shift_polynomial(prbs::period) != 1u)
            return std::string("x^(2^31-1) mod p is not 1");
        if (prbs::shift_polynomial(1) != 2u)
            return std::string("x^1 mod p is not x");
        prbs::Prbs31 generator;
        generator.jump(prbs::period);
        if (generator.state() != prbs::seed_all_ones)
            return std::string("a jump by one period moved the state");
        return std::string();
    });

    // Lanes
    run("lanes: the lane index adds k*2^27 modulo 2^31-1", [] {
        if (prbs::lane_index(prbs::pin_start, 0) != prbs::pin_start)
            return std::string("lane 0 moved");
        if (prbs::lane_index(prbs::pin_start, 1) != prbs::pin_start + (1u << 27))
            return std::string("lane 1 is not 2^27 along");
        if (prbs::lane_index(prbs::pin_start, 16) != prbs::pin_start + 1)
            return std::string("lane 16 is not one bit along");
        if (prbs::lane_index(prbs::period + 5, 0) != 5)
            return std::string("start not reduced by the period");
        return std::string();
    });

    run("lanes: word bit k is the word-0 sub-sequence k*2^27 along", [] {
        const std::size_t words = 2000;
        const auto pin = prbs::sequence(prbs::pin_start, 16 * words);
        for (std::uint64_t lane = 0; lane < 16; ++lane) {
            const auto shifted = prbs::sequence(prbs::lane_index(prbs::pin_start, 16 * lane), 16 * words);
            for (std::size_t t = 0; t < words; ++t)
                if (pin[16 * t + lane] != shifted[16 * t])
                    return "lane " + std::to_string(lane) + " differs at word " + std::to_string(t);
        }
        return std::string();
    });

    run("lanes: every sub-sequence keeps the recurrence stepped once a word", [] {
        const std::size_t words = 10000;
        const auto pin = prbs::sequence(prbs::pin_start, 16 * words);
        for (std::size_t lane = 0; lane < 16; ++lane) {
            std::vector<std::uint8_t> sub(words);
            for (std::size_t t = 0; t < words; ++t)
                sub[t] = pin[16 * t + lane];
            if (auto problem = first_recurrence_break(sub); !problem.empty())
                return "lane " + std::to_string(lane) + ": " + problem;
        }
        return std::string();
    });

    run("lanes: the pin start holds balanced ones", [] {
        const auto bits = prbs::sequence(prbs::pin_start, 158);
        int ones = 0;
        for (auto bit : bits)
            ones += bit;
        if (ones < 60 || ones > 98)
            return "only " + std::to_string(ones) + " ones in the first 158 pin bits";
        std::printf("     %d ones in the first 158 pin bits\n", ones);
        return std::string();
    });

    return check::summary();
}
