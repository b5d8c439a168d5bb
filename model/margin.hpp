// Margin estimate at a bit error rate
#pragma once

#include "tables.hpp"

#include <array>
#include <vector>

namespace model {

// One-sided Gaussian tail of 1e-12
constexpr double q_1e12 = 7.034;

struct MarginResult {
    double width_ui = 0;
    int worst_lane = 0;
};

// Width of the sampling instants around the trained one at which every bit keeps q sigmas
// of noise, after the instant moves by up to q sigmas of jitter, on the noiseless model of
// the byte with PRBS31 on every lane at the trained codes
MarginResult margin_width(const CornerTables &tables, int delay, int vref_code,
                          const std::vector<double> &thresholds_mv, double q, long bits);

}  // namespace model
