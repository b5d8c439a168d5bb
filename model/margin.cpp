// Margin estimate at a bit error rate
#include "margin.hpp"

#include "channel.hpp"
#include "measure.hpp"
#include "prbs31.hpp"
#include "strobe.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <limits>

namespace model {

using measure::InputError;

constexpr double pi = 3.14159265358979323846;

double gaussian_tail(double z)
{
    return 0.5 * std::erfc(z / std::sqrt(2.0));
}

double inverse_gaussian_tail(double probability)
{
    if (!(probability > 0 && probability < 1))
        throw InputError("a Gaussian tail of " + std::to_string(probability) + " has no quantile");

    // start from Acklam's rational approximation of the lower quantile
    static const double a[] = {-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
                               1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00};
    static const double b[] = {-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
                               6.680131188771972e+01, -1.328068155288572e+01};
    static const double c[] = {-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
                               -2.549732539343734e+00, 4.374664141464968e+00, 2.938163982698783e+00};
    static const double d[] = {7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00,
                               3.754408661907416e+00};
    const double split = 0.02425;
    const auto outer = [&](double p) {
        const double q = std::sqrt(-2 * std::log(p));
        return (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) /
               ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1);
    };
    double lower;
    if (probability < split) {
        lower = outer(probability);
    } else if (probability > 1 - split) {
        lower = -outer(1 - probability);
    } else {
        const double q = probability - 0.5;
        const double r = q * q;
        lower = (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q /
                (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1);
    }

    // polish with Newton steps on the tail itself
    double z = -lower;
    for (int step = 0; step < 3; ++step) {
        const double density = std::exp(-z * z / 2) / std::sqrt(2 * pi);
        z += (gaussian_tail(z) - probability) / density;
    }
    return z;
}

namespace {

void check_side(const SideScan &side, const char *name)
{
    const std::string where = std::string("the ") + name + " side of the margin scan";
    if (side.bits <= 0)
        throw InputError(where + " counts no bits");
    if (static_cast<long>(side.onsets.size()) > side.bits)
        throw InputError(where + " has " + std::to_string(side.onsets.size()) + " onsets in " +
                         std::to_string(side.bits) + " bits");
    for (const double onset : side.onsets)
        if (!std::isfinite(onset))
            throw InputError(where + " has an onset that is not a number");
    if (!(side.random_sigma >= 0) || !std::isfinite(side.random_sigma))
        throw InputError(where + " has a random sigma of " + std::to_string(side.random_sigma));
}

// Onsets from the innermost outward
std::vector<double> inward_first(const SideScan &side, bool low)
{
    auto sorted = side.onsets;
    if (low)
        std::sort(sorted.begin(), sorted.end(), std::greater<double>());
    else
        std::sort(sorted.begin(), sorted.end());
    return sorted;
}

}  // namespace

Tail fit_tail(const SideScan &side, bool low, double ber)
{
    const char *name = low ? "low" : "high";
    check_side(side, name);
    const auto onsets = inward_first(side, low);
    const double count = static_cast<double>(onsets.size());

    // ranks whose share of the side's bits stays inside the tail, at the midpoint of each rank
    const int points = static_cast<int>(std::floor(tail_limit * count + 0.5));
    if (points < fit_min_points)
        throw InputError(std::string("the ") + name + " side of the margin scan has " + std::to_string(points) +
                         " onsets in its tail, fewer than " + std::to_string(fit_min_points));
    Tail tail;
    tail.points = points;
    tail.density = count / static_cast<double>(side.bits);
    if (!(ber > 0 && ber < tail_limit * tail.density))
        throw InputError("the target error rate " + std::to_string(ber) + " lies outside the " + name + " tail");

    // onset = mean + slope * q, with q the Gaussian quantile of the rank
    double sum_q = 0;
    double sum_x = 0;
    std::vector<double> qs;
    for (int k = 0; k < points; ++k) {
        qs.push_back(inverse_gaussian_tail((k + 0.5) / count));
        sum_q += qs.back();
        sum_x += onsets[static_cast<std::size_t>(k)];
    }
    const double mean_q = sum_q / points;
    const double mean_x = sum_x / points;
    double sqq = 0;
    double sqx = 0;
    for (int k = 0; k < points; ++k) {
        sqq += (qs[static_cast<std::size_t>(k)] - mean_q) * (qs[static_cast<std::size_t>(k)] - mean_q);
        sqx += (qs[static_cast<std::size_t>(k)] - mean_q) * (onsets[static_cast<std::size_t>(k)] - mean_x);
    }
    const double slope = sqx / sqq;

    // rarer onsets lie further in, so the slope's sign follows the side; sorting leaves no other
    tail.sigma = std::max(0.0, low ? slope : -slope);
    tail.mean = mean_x - slope * mean_q;
    tail.random_sigma = side.random_sigma;
    tail.total_sigma = std::hypot(tail.sigma, tail.random_sigma);
    const double reach = tail.total_sigma * inverse_gaussian_tail(ber / tail.density);
    tail.edge = low ? tail.mean + reach : tail.mean - reach;
    return tail;
}

Bathtub fit_bathtub(const SideScan &low, const SideScan &high, double ber)
{
    check_side(low, "low");
    check_side(high, "high");
    if (!low.onsets.empty() && !high.onsets.empty()) {
        const double inner_low = *std::max_element(low.onsets.begin(), low.onsets.end());
        const double inner_high = *std::min_element(high.onsets.begin(), high.onsets.end());
        if (!(inner_low < inner_high))
            throw InputError("the margin scan has no passing point: a low-side bit fails from " +
                             std::to_string(inner_low) + " and a high-side bit from " + std::to_string(inner_high));
    }
    Bathtub bathtub;
    bathtub.low = fit_tail(low, true, ber);
    bathtub.high = fit_tail(high, false, ber);
    return bathtub;
}

long errors_at(const SideScan &low, const SideScan &high, double offset)
{
    long errors = 0;
    for (const double onset : low.onsets)
        errors += onset >= offset;
    for (const double onset : high.onsets)
        errors += onset <= offset;
    return errors;
}

std::size_t worst_width(const std::vector<SlicerMargin> &slicers)
{
    if (slicers.empty())
        throw InputError("no slicer margins to compare");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < slicers.size(); ++k)
        if (slicers[k].width.opening() < slicers[worst].width.opening())
            worst = k;
    return worst;
}

std::size_t worst_height(const std::vector<SlicerMargin> &slicers)
{
    if (slicers.empty())
        throw InputError("no slicer margins to compare");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < slicers.size(); ++k)
        if (slicers[k].height.opening() < slicers[worst].height.opening())
            worst = k;
    return worst;
}

namespace {

constexpr int lanes = 8;
constexpr long first_decision = 20;
constexpr double walk_ps = 20;
constexpr int halvings = 18;
constexpr double slope_probe_ps = 1;

// An onset and the rms of the noise and jitter there, in the onset's unit
struct Onset {
    double offset;
    double sigma;
};

// Sorts a side's onsets, and takes the largest random sigma among those inside its tail
SideScan side_of(std::vector<Onset> onsets, long bits, bool low)
{
    std::sort(onsets.begin(), onsets.end(), [low](const Onset &a, const Onset &b) {
        return low ? a.offset > b.offset : a.offset < b.offset;
    });
    SideScan side;
    side.bits = bits;
    const auto tail = static_cast<std::size_t>(std::floor(tail_limit * static_cast<double>(onsets.size()) + 0.5));
    for (std::size_t k = 0; k < onsets.size(); ++k) {
        side.onsets.push_back(onsets[k].offset);
        if (k < tail)
            side.random_sigma = std::max(side.random_sigma, onsets[k].sigma);
    }
    return side;
}

}  // namespace

std::vector<SlicerMargin> margin_scan(const CornerTables &tables, int delay, int vref_code,
                                      const std::vector<double> &thresholds_mv, long bits_per_point)
{
    if (bits_per_point < 10 * fit_min_points)
        throw InputError("a margin scan needs at least " + std::to_string(10 * fit_min_points) + " bits, not " +
                         std::to_string(bits_per_point));
    if (thresholds_mv.size() != 2 * lanes)
        throw InputError("the margin scan needs one threshold for each of the " + std::to_string(2 * lanes) +
                         " slicers");
    const double ui = tables.ui_ps;
    const double noise = tables.noise_mv;
    const double jitter = tables.jitter_ps;

    // PRBS31 on every lane, each its own sub-sequence
    const long bits = 2 * (first_decision + bits_per_point) + 40;
    Channel channel(tables, lanes, prbs::pin_start);
    for (int lane = 0; lane < lanes; ++lane) {
        prbs::Prbs31 generator;
        generator.jump(prbs::lane_index(prbs::pin_start, static_cast<std::uint64_t>(lane)));
        for (long n = 0; n < bits; ++n)
            channel.set_bit(lane, n, generator.next());
    }

    Strobe strobe(tables, 1);
    strobe.set_jitter(false);
    strobe.set_code(delay);
    const double vref = tables.vref.at(vref_code);

    std::vector<SlicerMargin> margins;
    for (int slicer = 0; slicer < 2 * lanes; ++slicer) {
        const int lane = slicer / 2;
        const Edge edge = slicer % 2 ? Edge::fall : Edge::rise;
        const double threshold = vref + thresholds_mv[static_cast<std::size_t>(slicer)];
        std::vector<Onset> early, late, zeros, ones;

        for (long m = first_decision; m < first_decision + bits_per_point; ++m) {
            const double trained = strobe.nominal(m, edge);
            const long sent = channel.bit_at(trained);
            const int bit = channel.bit(lane, sent);
            const auto margin = [&](double offset) {
                const double y = channel.sample(lane, trained + offset);
                return bit ? y - threshold : threshold - y;
            };

            // margin at the trained instant, where every bit must pass
            const double centre = margin(0.0);
            if (!(centre > 0))
                throw InputError("slicer " + std::to_string(slicer) + " decides bit " + std::to_string(sent) +
                                 " of lane " + std::to_string(lane) + " wrong at the trained point, " +
                                 std::to_string(-centre) + " mV beyond its threshold");
            const double slew = (margin(slope_probe_ps) - margin(-slope_probe_ps)) / (2 * slope_probe_ps);
            const Onset vertical{bit ? centre : -centre, std::hypot(noise, slew * jitter)};
            (bit ? ones : zeros).push_back(vertical);

            // walk out each side until the input crosses the threshold, then halve the step
            for (const int direction : {-1, 1}) {
                double inside = 0;
                double inside_margin = centre;
                double outside = 0;
                double outside_margin = 0;
                bool crossed = false;
                for (double offset = walk_ps; offset <= ui + walk_ps / 2; offset += walk_ps) {
                    const double found = margin(direction * offset);
                    if (found <= 0) {
                        outside = direction * offset;
                        outside_margin = found;
                        crossed = true;
                        break;
                    }
                    inside = direction * offset;
                    inside_margin = found;
                }
                if (!crossed)
                    continue;
                for (int step = 0; step < halvings; ++step) {
                    const double middle = (inside + outside) / 2;
                    const double found = margin(middle);
                    if (found > 0) {
                        inside = middle;
                        inside_margin = found;
                    } else {
                        outside = middle;
                        outside_margin = found;
                    }
                }
                const double slope = std::fabs((inside_margin - outside_margin) / (inside - outside));
                const double sigma = slope > 0 ? std::hypot(jitter, noise / slope) : std::numeric_limits<double>::infinity();
                (direction < 0 ? early : late).push_back({(inside + outside) / 2, sigma});
            }
        }

        SlicerMargin result;
        result.slicer = slicer;
        result.early = side_of(early, bits_per_point, true);
        result.late = side_of(late, bits_per_point, false);
        result.zeros = side_of(zeros, bits_per_point, true);
        result.ones = side_of(ones, bits_per_point, false);
        try {
            result.width = fit_bathtub(result.early, result.late, target_ber);
            result.height = fit_bathtub(result.zeros, result.ones, target_ber);
        } catch (const InputError &error) {
            throw InputError("slicer " + std::to_string(slicer) + ": " + error.what());
        }
        margins.push_back(std::move(result));
    }
    return margins;
}

void write_scan(const std::vector<SlicerMargin> &slicers, double ui_ps, double swing_mv, const std::string &path)
{
    std::ofstream out(path);
    if (!out)
        throw InputError("cannot write " + path);
    out.precision(10);
    out << "# bathtub scans of the worst slicers, noiseless error counts, dual-Dirac tails fitted on the Q scale\n";
    out << "target_ber " << target_ber << "\n";
    out << "ui_ps " << ui_ps << "\n";
    out << "# point SCAN SLICER OFFSET ERRORS BITS, offsets in ps (width) or mV (height)\n";
    out << "# fit SCAN SLICER SIDE MEAN SIGMA RANDOM_SIGMA TOTAL_SIGMA DENSITY EDGE POINTS\n";
    const auto write = [&](const char *name, int slicer, const SideScan &low, const SideScan &high,
                           const Bathtub &bathtub, double span) {
        // a coarse grid over the whole scan, and every onset of the two tails' inner parts
        std::vector<double> offsets;
        for (int k = -200; k <= 200; ++k)
            offsets.push_back(span * k / 200);
        for (const auto *side : {&low, &high}) {
            const auto sorted = inward_first(*side, side == &low);
            const std::size_t shown = std::min(sorted.size(), static_cast<std::size_t>(2 * tail_limit * sorted.size()) + 1);
            const std::size_t stride = std::max<std::size_t>(1, shown / 150);
            for (std::size_t k = 0; k < shown; ++k)
                if (k < 50 || k % stride == 0)
                    offsets.push_back(sorted[k]);
        }
        std::sort(offsets.begin(), offsets.end());
        offsets.erase(std::unique(offsets.begin(), offsets.end()), offsets.end());
        for (const double offset : offsets)
            out << "point " << name << " " << slicer << " " << offset << " " << errors_at(low, high, offset) << " "
                << low.bits << "\n";
        for (const auto &[side, tail] : {std::pair<const char *, const Tail &>{"low", bathtub.low},
                                         std::pair<const char *, const Tail &>{"high", bathtub.high}})
            out << "fit " << name << " " << slicer << " " << side << " " << tail.mean << " " << tail.sigma << " "
                << tail.random_sigma << " " << tail.total_sigma << " " << tail.density << " " << tail.edge << " "
                << tail.points << "\n";
    };
    const auto &width = slicers.at(worst_width(slicers));
    const auto &height = slicers.at(worst_height(slicers));
    write("width", width.slicer, width.early, width.late, width.width, ui_ps);
    write("height", height.slicer, height.zeros, height.ones, height.height, swing_mv);
    if (!out)
        throw InputError("cannot write " + path);
}

}  // namespace model
