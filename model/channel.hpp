// Transmitter and channel
#pragma once

#include "tables.hpp"

#include <cstdint>
#include <memory>
#include <vector>

namespace prbs {
class Prbs31;
}

namespace model {

enum class Stuck { none, low, high };

// Pin bits of the byte's DQ lanes and the two outer bench aggressors
class Channel {
public:
    Channel(const CornerTables &tables, int lanes, std::uint64_t aggressor_start);
    ~Channel();

    int lanes() const { return lanes_; }
    void set_bit(int lane, long index, int bit);
    int bit(int lane, long index) const { return conductor_bit(lane + 1, index); }
    void stick(int lane, Stuck stuck);
    void quiet_outer(bool quiet) { quiet_outer_ = quiet; }

    // Noiseless slicer-input voltage in mV at t_ps after bit 0's boundary
    double sample(int lane, double t_ps);

    // Bit whose eye holds the instant t_ps, from the through step's 50% crossing
    long bit_at(double t_ps) const;

private:
    int conductor_bit(int conductor, long index) const;
    void extend_outer(long index);

    const CornerTables &tables_;
    int lanes_;
    long window_bits_;
    double crossing_ps_;
    bool quiet_outer_ = false;
    std::vector<std::vector<std::uint8_t>> bits_;
    std::vector<Stuck> stuck_;
    std::unique_ptr<prbs::Prbs31> left_;
    std::unique_ptr<prbs::Prbs31> right_;
};

// Pin bit index of word bit k of the word launched on clk250 cycle c
constexpr long transmit_latency_cycles = 1;
inline long pin_bit(long cycle, int k) { return 4 * (cycle + transmit_latency_cycles) + k; }

// Time after its edge from which a response stays within settled_within_mv of its end.
// The step tables keep slow tails of a few hundredths of a mV for several ns, and taking
// them as settled cuts the look-back from ten bits to three.
constexpr double settled_within_mv = 0.1;
double settling_time(const Response &response);

// Time of the 50% crossing of a step response after its edge
double crossing_time(const Response &step);

}  // namespace model
