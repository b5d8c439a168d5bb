// PRBS31 generator
#include "prbs31.hpp"

#include <stdexcept>

namespace prbs {

namespace {

// The recurrence m(n+31) = m(n+3) xor m(n) has the characteristic
// polynomial x^31 + x^3 + 1, the reciprocal of x^31 + x^28 + 1.
constexpr std::uint64_t characteristic = (std::uint64_t{1} << 31) | (1u << 3) | 1u;

std::uint32_t multiply_mod(std::uint32_t a, std::uint32_t b)
{
    // form the carry-less product, degree at most 60
    std::uint64_t product = 0;
    for (int i = 0; i < 31; ++i)
        if ((b >> i) & 1u)
            product ^= std::uint64_t{a} << i;

    // reduce from the top
    for (int i = 60; i >= 31; --i)
        if ((product >> i) & 1u)
            product ^= characteristic << (i - 31);
    return static_cast<std::uint32_t>(product);
}

int parity(std::uint32_t word)
{
    word ^= word >> 16;
    word ^= word >> 8;
    word ^= word >> 4;
    word ^= word >> 2;
    word ^= word >> 1;
    return static_cast<int>(word & 1u);
}

}  // namespace

Prbs31::Prbs31(std::uint32_t seed) : state_(seed)
{
    if (seed == 0 || (seed & ~state_mask) != 0)
        throw std::invalid_argument("PRBS31 seed must be a non-zero 31-bit state");
}

int Prbs31::next()
{
    const std::uint32_t out = state_ & 1u;
    const std::uint32_t feedback = (state_ ^ (state_ >> 3)) & 1u;
    state_ = (state_ >> 1) | (feedback << 30);
    return static_cast<int>(out);
}

std::uint32_t shift_polynomial(std::uint64_t count)
{
    count %= period;
    std::uint32_t result = 1;
    std::uint32_t power = 2;  // x
    while (count != 0) {
        if (count & 1u)
            result = multiply_mod(result, power);
        power = multiply_mod(power, power);
        count >>= 1;
    }
    return result;
}

void Prbs31::jump(std::uint64_t count)
{
    // m(n + count + i) is the parity of state(n) masked by x^(count+i) mod p
    std::uint32_t polynomial = shift_polynomial(count);
    std::uint32_t next_state = 0;
    for (int i = 0; i < 31; ++i) {
        next_state |= static_cast<std::uint32_t>(parity(state_ & polynomial)) << i;
        polynomial = multiply_mod(polynomial, 2);
    }
    state_ = next_state;
}

std::uint64_t lane_index(std::uint64_t start, std::uint64_t lane)
{
    return (start % period + (lane % period) * lane_offset % period) % period;
}

std::vector<std::uint8_t> sequence(std::uint64_t start, std::size_t count, std::uint32_t seed)
{
    Prbs31 generator(seed);
    generator.jump(start);
    std::vector<std::uint8_t> bits(count);
    for (auto &bit : bits)
        bit = static_cast<std::uint8_t>(generator.next());
    return bits;
}

}  // namespace prbs
