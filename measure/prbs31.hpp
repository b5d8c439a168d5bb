// PRBS31 generator
#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace prbs {

// Serial m-sequence of x^31 + x^28 + 1, b(n) = b(n-28) xor b(n-31).
// The 31-bit state holds the next 31 output bits, bit 0 first, so the
// all-ones seed starts the sequence with 31 ones.
constexpr std::uint64_t period = (std::uint64_t{1} << 31) - 1;
constexpr std::uint32_t state_mask = 0x7fffffffu;
constexpr std::uint32_t seed_all_ones = state_mask;

// Pin pattern start and bench aggressor spacing
constexpr std::uint64_t pin_start = 10000;
constexpr std::uint64_t lane_offset = std::uint64_t{1} << 27;

class Prbs31 {
public:
    explicit Prbs31(std::uint32_t seed = seed_all_ones);

    int next();
    void jump(std::uint64_t count);
    std::uint32_t state() const { return state_; }

private:
    std::uint32_t state_;
};

// Index of m(start + lane * 2^27) within one period
std::uint64_t lane_index(std::uint64_t start, std::uint64_t lane);

// Polynomial x^count mod (x^31 + x^3 + 1), the shift operator of the recurrence
std::uint32_t shift_polynomial(std::uint64_t count);

std::vector<std::uint8_t> sequence(std::uint64_t start, std::size_t count,
                                   std::uint32_t seed = seed_all_ones);

}  // namespace prbs
