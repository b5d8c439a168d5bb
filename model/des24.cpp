// Receive deserialiser 2:4 and rclk
#include "des24.hpp"

namespace model {

void Des24::set_reset(bool held)
{
    reset_ = held;
    if (!held)
        return;
    divider_ = 0;
    for (auto &lane : lanes_) {
        const int dr = lane.dr;
        const int df = lane.df;
        lane = Des24Lane{};
        lane.dr = dr;
        lane.df = df;
    }
}

bool Des24::clock_rise()
{
    if (reset_)
        return false;

    // capture df, toggle the divider, and launch the word when rclk falls
    const bool launch = divider_ == 1;
    for (auto &lane : lanes_) {
        lane.fall = lane.df;
        if (launch) {
            lane.q[0] = lane.prev0;
            lane.q[1] = lane.prev1;
            lane.q[2] = lane.pair0;
            lane.q[3] = lane.pair1;
        }
    }
    divider_ ^= 1;
    return launch;
}

void Des24::clock_fall()
{
    if (reset_)
        return;

    // capture dr and shift both pairs
    for (auto &lane : lanes_) {
        lane.prev0 = lane.pair0;
        lane.prev1 = lane.pair1;
        lane.pair0 = lane.rise;
        lane.pair1 = lane.fall;
        lane.rise = lane.dr;
    }
}

std::uint32_t Des24::word(int index) const
{
    const auto &q = lanes_[static_cast<std::size_t>(index)].q;
    return static_cast<std::uint32_t>(q[0] | (q[1] << 1) | (q[2] << 2) | (q[3] << 3));
}

}  // namespace model
