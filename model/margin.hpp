// Margin estimate at a bit error rate
#pragma once

#include "tables.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace model {

constexpr double target_ber = 1e-12;

// Gaussian tail P(N(0, 1) > z) and its inverse
double gaussian_tail(double z);
double inverse_gaussian_tail(double probability);

// One side of a scan: the offset from the trained point at which each bit that this side can
// fail starts to fail, out of all the bits scanned, and the rms of the Gaussian noise and
// jitter at those onsets in the same unit
struct SideScan {
    std::vector<double> onsets;
    long bits = 0;
    double random_sigma = 0;
};

// One side of a dual-Dirac bathtub. Its error rate is density * Q(distance / total_sigma),
// the distance running from the Dirac at mean into the eye, where density is the share of
// bits that the side can fail and total_sigma joins the fitted tail and the random sigma.
struct Tail {
    double mean = 0;
    double sigma = 0;
    double random_sigma = 0;
    double total_sigma = 0;
    double density = 0;
    double edge = 0;
    int points = 0;
};

// Both sides, low offsets first
struct Bathtub {
    Tail low;
    Tail high;

    // span between the two edges at the target rate, zero when they cross
    double opening() const { return high.edge > low.edge ? high.edge - low.edge : 0.0; }
};

// Fit each side's innermost onsets, up to tail_limit of the side's bits, as a Gaussian on the
// Q scale (onset against the quantile of its rank), and place its edge at ber. Throws
// measure::InputError on a garbled side, one with too few onsets to fit, or sides that leave
// no passing point between them.
constexpr double tail_limit = 0.1;
constexpr int fit_min_points = 8;
Tail fit_tail(const SideScan &side, bool low, double ber);
Bathtub fit_bathtub(const SideScan &low, const SideScan &high, double ber);

// One slicer's scans and fits: strobe delay in ps at the trained reference, and threshold in
// mV at the trained delay
struct SlicerMargin {
    int slicer = 0;
    SideScan early;
    SideScan late;
    SideScan zeros;
    SideScan ones;
    Bathtub width;
    Bathtub height;
};

// Index of the slicer whose width (or height) at the target rate is smallest, the first on a tie
std::size_t worst_width(const std::vector<SlicerMargin> &slicers);
std::size_t worst_height(const std::vector<SlicerMargin> &slicers);

// Scans bits_per_point decisions of every slicer of the byte at the trained codes, with
// PRBS31 on every lane. Each decision's noiseless input is followed outward from the trained
// instant until it crosses the slicer threshold on either side, and its margin is read at
// the trained instant. The Gaussian noise of tables.noise_mv and jitter of tables.jitter_ps
// enter through the random sigma of each side. Throws measure::InputError when a slicer
// decides a bit wrong at the trained point.
std::vector<SlicerMargin> margin_scan(const CornerTables &tables, int delay, int vref_code,
                                      const std::vector<double> &thresholds_mv, long bits_per_point);

// Noiseless error count of a scan at an offset, both sides
long errors_at(const SideScan &low, const SideScan &high, double offset);

// Text file of the worst slicers' scans and fits, for the bathtub plot
void write_scan(const std::vector<SlicerMargin> &slicers, double ui_ps, double swing_mv, const std::string &path);

}  // namespace model
