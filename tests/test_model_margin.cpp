// Margin estimate tests
#include "check.hpp"
#include "margin.hpp"
#include "measure.hpp"
#include "tables.hpp"
#include "typed.hpp"

#include <cmath>
#include <cstdio>
#include <algorithm>
#include <filesystem>
#include <functional>
#include <fstream>
#include <limits>
#include <map>
#include <string>
#include <vector>

namespace {

using check::differs;
using check::run;

// Round figures with 1000 and 1800 mV levels and edges 300 ps after the boundary. With 1 ps
// edges and no crosstalk every bit is a flat 800 mV step one UI wide.
model::CornerTables corner(double tau_ps, double noise_mv, double jitter_ps, double xtalk_mv)
{
    const std::map<std::string, double> figures = {
        {"vdd_v", 1.8}, {"ui_ps", 1000}, {"t0_rise_ps", 500}, {"t0_fall_ps", 520},
        {"insertion_step_rise_ps", 430}, {"insertion_step_fall_ps", 470},
        {"noise_mv", noise_mv}, {"jitter_ps", jitter_ps}, {"vref_settle_ns", 50}, {"pad_delay_ps", 250},
        {"zq_code", 28}, {"level_low_mv", 1000}, {"level_high_mv", 1800},
        {"channel_delay_ps", 300}, {"rise_tau_ps", tau_ps}, {"fall_tau_ps", 1.5 * tau_ps},
        {"xtalk_mv", xtalk_mv}, {"xtalk_tau_ps", 80}, {"tap_ps", 50}, {"vref_low_pct", 54.5},
        {"vref_high_pct", 90.5}, {"trim_step_mv", 2}, {"slicer_offset_rise_mv", 3},
        {"slicer_offset_fall_mv", -4}, {"zq_slope_mv", 4}, {"ron_ohm", 40}};
    return model::tables_from_figures(figures, "round figures");
}

// Delay code 48 puts both strobe edges about 450 ps after the data crossing, vref code 41 is 1403 mV
constexpr int centred_delay = 48;
constexpr int middle_vref = 41;

// Onsets of a side whose innermost bits follow a Gaussian exactly: the k-th from the inside
// sits at the quantile of the midpoint of its rank
model::SideScan gaussian_side(double mean, double sigma, double random_sigma, long count, long bits, bool low)
{
    model::SideScan side;
    side.bits = bits;
    side.random_sigma = random_sigma;
    for (long k = 0; k < count; ++k) {
        const double reach = sigma * model::inverse_gaussian_tail((k + 0.5) / static_cast<double>(count));
        side.onsets.push_back(low ? mean + reach : mean - reach);
    }
    return side;
}

// Edge of a side at 1e-12, by formula
double edge(double mean, double sigma, double random_sigma, double density, bool low)
{
    const double reach = std::hypot(sigma, random_sigma) * model::inverse_gaussian_tail(model::target_ber / density);
    return low ? mean + reach : mean - reach;
}

std::string refused(const std::string &what, const std::function<void()> &body)
{
    try {
        body();
    } catch (const measure::InputError &error) {
        std::printf("  %s: %s\n", what.c_str(), error.what());
        return "";
    }
    return what + " was accepted; ";
}

model::SlicerMargin slicer_with(int slicer, double width_ps, double height_mv)
{
    model::SlicerMargin margin;
    margin.slicer = slicer;
    margin.width.low.edge = -width_ps / 2;
    margin.width.high.edge = width_ps / 2;
    margin.height.low.edge = -height_mv / 2;
    margin.height.high.edge = height_mv / 2;
    return margin;
}

}  // namespace

int main()
{
    run("Gaussian tail quantiles", [] {
        // Q(1) = 0.158655, Q(2) = 0.0227501, Q(7.034484) = 1e-12
        auto problem = differs("Q^-1(1e-12)", model::inverse_gaussian_tail(1e-12), 7.034484, 1e-5);
        if (problem.empty())
            problem = differs("Q^-1(0.158655)", model::inverse_gaussian_tail(0.158655254), 1.0, 1e-6);
        if (problem.empty())
            problem = differs("Q^-1(0.0227501)", model::inverse_gaussian_tail(0.0227501319), 2.0, 1e-6);
        if (problem.empty())
            problem = differs("Q^-1(0.5)", model::inverse_gaussian_tail(0.5), 0.0, 1e-9);
        if (problem.empty())
            problem = differs("Q^-1(0.9772499)", model::inverse_gaussian_tail(0.9772498681), -2.0, 1e-6);
        if (problem.empty())
            problem = differs("round trip at 3e-7", model::gaussian_tail(model::inverse_gaussian_tail(3e-7)), 3e-7, 1e-12);
        if (!problem.empty())
            return problem;
        return refused("a tail of 0", [] { model::inverse_gaussian_tail(0); }) +
               refused("a tail of 1", [] { model::inverse_gaussian_tail(1); });
    });

    // unequal sides, each in both orders
    for (const bool narrow_low : {true, false}) {
        const char *name = narrow_low ? "fit gives back a narrow low tail and a wide high tail"
                                      : "fit gives back a wide low tail and a narrow high tail";
        run(name, [narrow_low] {
            // 3 ps of tail and 4 ps of random jitter make 5 ps on the narrow side, 8 ps alone on the wide one
            const double low_sigma = narrow_low ? 3 : 8;
            const double low_random = narrow_low ? 4 : 0;
            const double high_sigma = narrow_low ? 8 : 3;
            const double high_random = narrow_low ? 0 : 4;
            const long low_count = narrow_low ? 5000 : 2500;
            const long high_count = narrow_low ? 2500 : 5000;
            const auto low = gaussian_side(-480, low_sigma, low_random, low_count, 10000, true);
            const auto high = gaussian_side(500, high_sigma, high_random, high_count, 10000, false);
            const auto bathtub = model::fit_bathtub(low, high, model::target_ber);
            const double want_low = edge(-480, low_sigma, low_random, low_count / 1e4, true);
            const double want_high = edge(500, high_sigma, high_random, high_count / 1e4, false);
            std::printf("  tails %.4f and %.4f ps, edges %.3f and %.3f ps, opening %.3f ps (formula %.3f)\n",
                        bathtub.low.sigma, bathtub.high.sigma, bathtub.low.edge, bathtub.high.edge, bathtub.opening(),
                        want_high - want_low);
            auto problem = differs("low tail", bathtub.low.sigma, low_sigma, 1e-3);
            if (problem.empty())
                problem = differs("high tail", bathtub.high.sigma, high_sigma, 1e-3);
            if (problem.empty())
                problem = differs("low total", bathtub.low.total_sigma, narrow_low ? 5 : 8, 1e-3);
            if (problem.empty())
                problem = differs("high total", bathtub.high.total_sigma, narrow_low ? 8 : 5, 1e-3);
            if (problem.empty())
                problem = differs("low mean", bathtub.low.mean, -480, 1e-3);
            if (problem.empty())
                problem = differs("high mean", bathtub.high.mean, 500, 1e-3);
            if (problem.empty())
                problem = differs("low density", bathtub.low.density, low_count / 1e4, 1e-12);
            if (problem.empty())
                problem = differs("low edge", bathtub.low.edge, want_low, 0.01);
            if (problem.empty())
                problem = differs("high edge", bathtub.high.edge, want_high, 0.01);
            if (problem.empty())
                problem = differs("opening", bathtub.opening(), want_high - want_low, 0.02);
            return problem;
        });
    }

    run("fit of crossing tails gives a zero opening", [] {
        // 6 ps tails 60 ps apart pass at the centre but cross before 1e-12
        const auto low = gaussian_side(-30, 6, 0, 5000, 10000, true);
        const auto high = gaussian_side(30, 6, 0, 5000, 10000, false);
        const auto bathtub = model::fit_bathtub(low, high, model::target_ber);
        if (!(bathtub.low.edge > bathtub.high.edge))
            return std::string("the edges do not cross");
        return differs("opening", bathtub.opening(), 0, 0);
    });

    run("fit refuses sides with no passing point, garbled sides and sides without a tail", [] {
        const auto low = gaussian_side(-480, 4, 0, 5000, 10000, true);
        const auto high = gaussian_side(500, 9, 0, 5000, 10000, false);
        std::string problem;
        problem += refused("sides with no passing point", [&] {
            model::fit_bathtub(gaussian_side(-10, 4, 0, 5000, 10000, true), gaussian_side(10, 4, 0, 5000, 10000, false),
                               model::target_ber);
        });
        problem += refused("a side with no bits", [&] {
            auto side = high;
            side.bits = 0;
            model::fit_bathtub(low, side, model::target_ber);
        });
        problem += refused("more onsets than bits", [&] {
            auto side = low;
            side.bits = 4999;
            model::fit_bathtub(side, high, model::target_ber);
        });
        problem += refused("an onset that is not a number", [&] {
            auto side = high;
            side.onsets[100] = std::numeric_limits<double>::quiet_NaN();
            model::fit_bathtub(low, side, model::target_ber);
        });
        problem += refused("a negative random sigma", [&] {
            auto side = low;
            side.random_sigma = -1;
            model::fit_bathtub(side, high, model::target_ber);
        });
        problem += refused("an empty side", [&] {
            model::SideScan side;
            side.bits = 10000;
            model::fit_bathtub(low, side, model::target_ber);
        });
        problem += refused("a side of 70 onsets, 7 in its tail", [&] {
            model::fit_bathtub(low, gaussian_side(500, 9, 0, 70, 10000, false), model::target_ber);
        });
        problem += refused("a target rate in the tail", [&] { model::fit_bathtub(low, high, 0.06); });
        return problem;
    });

    run("noiseless error count of a scan", [] {
        model::SideScan low;
        low.bits = 10;
        low.onsets = {-5, -3, -3, -1};
        model::SideScan high;
        high.bits = 10;
        high.onsets = {2, 4};
        std::string problem;
        const std::pair<double, long> expected[] = {{-6, 4}, {-3, 3}, {-2.5, 1}, {0, 0}, {2, 1}, {3, 1}, {5, 2}};
        for (const auto &[offset, errors] : expected)
            if (model::errors_at(low, high, offset) != errors)
                problem += "at " + std::to_string(offset) + " counted " +
                           std::to_string(model::errors_at(low, high, offset)) + "; ";
        return problem;
    });

    run("worst slicer is the narrowest, in both orders", [] {
        std::string problem;
        for (const bool swapped : {false, true}) {
            // slicer 3 is the narrower in time and slicer 11 the lower in voltage
            std::vector<model::SlicerMargin> slicers;
            for (int slicer = 0; slicer < 16; ++slicer)
                slicers.push_back(slicer_with(slicer, 900, 700));
            slicers[swapped ? 11 : 3].width = slicer_with(0, 850, 0).width;
            slicers[swapped ? 3 : 11].width = slicer_with(0, 870, 0).width;
            slicers[swapped ? 3 : 11].height = slicer_with(0, 0, 600).height;
            slicers[swapped ? 11 : 3].height = slicer_with(0, 0, 640).height;
            const auto width = model::worst_width(slicers);
            const auto height = model::worst_height(slicers);
            std::printf("  %s: worst width on slicer %zu, worst height on slicer %zu\n", swapped ? "swapped" : "straight",
                        width, height);
            if (width != (swapped ? 11u : 3u) || height != (swapped ? 3u : 11u))
                problem += std::string(swapped ? "swapped" : "straight") + " order picked the wrong slicer; ";
        }
        return problem + refused("no slicers", [] { model::worst_width({}); });
    });

    run("scan of a 10 ps Gaussian jitter on sharp edges gives its width at 1e-12", [] {
        const auto tables = corner(1, 0, 10, 0);
        const auto margins = model::margin_scan(tables, centred_delay, middle_vref, std::vector<double>(16, 0.0), 2000);
        std::string problem;
        for (const auto &margin : margins) {
            // one UI less 10 ps times the quantile of 1e-12 over each side's density
            const double want = 1000 - 10 * (model::inverse_gaussian_tail(model::target_ber / margin.width.low.density) +
                                             model::inverse_gaussian_tail(model::target_ber / margin.width.high.density));
            if (margin.slicer == 0)
                std::printf("  slicer 0: width %.2f ps, tails of %.3f and %.3f ps, random %.3f ps, formula %.2f ps\n",
                            margin.width.opening(), margin.width.low.sigma, margin.width.high.sigma,
                            margin.width.low.random_sigma, want);
            problem += differs("width", margin.width.opening(), want, 0.5);
            problem += differs("random sigma", margin.width.low.random_sigma, 10, 0.01);
            if (!(margin.width.low.density > 0.4 && margin.width.low.density < 0.6))
                problem += "a density of " + std::to_string(margin.width.low.density) + "; ";
        }
        return problem;
    });

    run("scan of a 20 mV Gaussian noise on sharp edges gives its height at 1e-12", [] {
        const auto tables = corner(1, 20, 0, 0);
        const auto margins = model::margin_scan(tables, centred_delay, middle_vref, std::vector<double>(16, 0.0), 2000);
        std::string problem;
        for (const auto &margin : margins) {
            // 800 mV less 20 mV times the quantile of 1e-12 over each side's density, about the 1403 mV reference
            const double want = 800 - 20 * (model::inverse_gaussian_tail(model::target_ber / margin.height.low.density) +
                                            model::inverse_gaussian_tail(model::target_ber / margin.height.high.density));
            if (margin.slicer == 0)
                std::printf("  slicer 0: height %.2f mV, Diracs at %.2f and %.2f mV, formula %.2f mV\n",
                            margin.height.opening(), margin.height.low.mean, margin.height.high.mean, want);
            problem += differs("height", margin.height.opening(), want, 0.5);
            problem += differs("low Dirac", margin.height.low.mean, 1000 - 1403, 0.5);
            problem += differs("high Dirac", margin.height.high.mean, 1800 - 1403, 0.5);
        }
        return problem;
    });

    run("scan on slow edges picks the slicer whose threshold narrows the eye most, in both orders", [] {
        // A threshold raised by 250 mV meets the 100 ps rise later and the 150 ps fall earlier than
        // one raised by 150 mV, so its settled edges lie 77 ps closer (861 against 938 ps).
        const auto tables = corner(100, 0.1, 0.01, 8);
        std::string problem;
        for (const bool swapped : {false, true}) {
            std::vector<double> thresholds(16, 0.0);
            const int raised_less = swapped ? 12 : 5;
            const int raised_more = swapped ? 5 : 12;
            thresholds[static_cast<std::size_t>(raised_less)] = 150;
            thresholds[static_cast<std::size_t>(raised_more)] = 250;
            const auto margins = model::margin_scan(tables, centred_delay, middle_vref, thresholds, 2000);
            const auto &worst = margins[model::worst_width(margins)];
            const double less = margins[static_cast<std::size_t>(raised_less)].width.opening();
            const double more = margins[static_cast<std::size_t>(raised_more)].width.opening();
            std::printf("  %s: worst slicer %d, %.1f ps at 250 mV against %.1f ps at 150 mV\n",
                        swapped ? "swapped" : "straight", worst.slicer, more, less);
            if (worst.slicer != raised_more)
                problem += std::string(swapped ? "swapped" : "straight") + " order picked slicer " +
                           std::to_string(worst.slicer) + "; ";
            problem += differs("narrowing from 150 to 250 mV", less - more, 77, 15);
        }
        return problem;
    });

    run("scan fails when a slicer's threshold lies above the eye", [] {
        const auto tables = corner(1, 20, 10, 0);
        std::vector<double> thresholds(16, 0.0);
        thresholds[9] = 500;
        return refused("a threshold 500 mV above the reference", [&] {
            model::margin_scan(tables, centred_delay, middle_vref, thresholds, 400);
        });
    });

    run("scan file holds the worst slicers' points and fits", [] {
        const auto tables = corner(100, 0.1, 0.01, 8);
        const auto margins = model::margin_scan(tables, centred_delay, middle_vref, std::vector<double>(16, 0.0), 2000);
        const auto path = (std::filesystem::temp_directory_path() / "test_model_margin_scan.txt").string();
        model::write_scan(margins, tables.ui_ps, 800, path);
        std::ifstream in(path);
        std::map<std::string, int> lines;
        for (std::string line; std::getline(in, line);)
            lines[line.substr(0, line.find(' '))] += 1;
        std::filesystem::remove(path);
        std::printf("  %d points, %d fits\n", lines["point"], lines["fit"]);
        if (lines["point"] < 2 * 401 || lines["fit"] != 4 || lines["target_ber"] != 1 || lines["ui_ps"] != 1)
            return "wrote " + std::to_string(lines["point"]) + " points and " + std::to_string(lines["fit"]) +
                   " fits, expected at least 802 and 4";
        return std::string();
    });

    return check::summary();
}
