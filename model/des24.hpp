// Receive deserialiser 2:4 and rclk
#pragma once

#include <cstdint>
#include <vector>

namespace model {

// One lane's flops of cells/des24.spice; the divider is shared by the byte
struct Des24Lane {
    int dr = 0;
    int df = 0;
    int rise = 0;
    int fall = 0;
    int pair0 = 0;
    int pair1 = 0;
    int prev0 = 0;
    int prev1 = 0;
    int q[4] = {0, 0, 0, 0};
};

class Des24 {
public:
    explicit Des24(int lanes) : lanes_(static_cast<std::size_t>(lanes)) {}

    // rstb low clears every flop, the divider included
    void set_reset(bool held);
    bool reset() const { return reset_; }

    // Edges of clk; rising returns true when rclk falls and launches a word
    bool clock_rise();
    void clock_fall();

    // Slicer outputs after their own edge
    void set_rise_decision(int lane, int bit) { lanes_[static_cast<std::size_t>(lane)].dr = bit; }
    void set_fall_decision(int lane, int bit) { lanes_[static_cast<std::size_t>(lane)].df = bit; }

    int rclk() const { return divider_; }
    const Des24Lane &lane(int index) const { return lanes_[static_cast<std::size_t>(index)]; }
    std::uint32_t word(int index) const;

private:
    std::vector<Des24Lane> lanes_;
    int divider_ = 0;
    bool reset_ = false;
};

}  // namespace model
