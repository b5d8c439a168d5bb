// DQ link model
#include "channel.hpp"
#include "link.hpp"
#include "margin.hpp"
#include "measure.hpp"
#include "options.hpp"
#include "slicer.hpp"
#include "tables.hpp"
#include "trainer.hpp"
#include "wave.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <string>

namespace {

const char *usage =
    "usage:\n"
    "  dqmodel zq --tables DIR [--seed N]\n"
    "  dqmodel train --tables DIR [--seed N] [--bits N] [--trace FILE] [--scan FILE] [--shift-ps S]\n"
    "  dqmodel wave --tables DIR --bits FILE --left FILE --right FILE --step-ps S --out FILE\n";

constexpr long default_bits = 8000000;
constexpr long bringup_cycle_limit = 400000;
constexpr long margin_bits = 8192;

double cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
}

void figure(const char *name, double value)
{
    std::printf("%s = %.10g\n", name, value);
    std::fflush(stdout);
}

// Passing run of delay codes around the trained code for each lane, at the trained insertion
// step, scanned outward by register until every lane has failed on both sides or the scan
// reached an end
struct Width {
    double worst_ui = 0;
    bool truncated = false;
};

Width scan_width(model::Link &link, int trained_step, int trained_delay, int trained_vref)
{
    const auto &tables = link.tables();
    const int step = trained_step * model::insertion_step_bit;
    std::array<int, model::byte_lanes> first{};
    std::array<int, model::byte_lanes> last{};
    std::array<bool, model::byte_lanes> open_low{};
    std::array<bool, model::byte_lanes> open_high{};
    const auto at_trained = model::scan_point(link, step + trained_delay, trained_vref);
    for (int lane = 0; lane < model::byte_lanes; ++lane) {
        const bool passes = at_trained[static_cast<std::size_t>(lane)] == 0;
        open_low[static_cast<std::size_t>(lane)] = passes;
        open_high[static_cast<std::size_t>(lane)] = passes;
        first[static_cast<std::size_t>(lane)] = last[static_cast<std::size_t>(lane)] = trained_delay;
    }

    // walk down, then up
    Width width;
    for (const int direction : {-1, 1}) {
        auto &open = direction < 0 ? open_low : open_high;
        for (int code = trained_delay + direction;; code += direction) {
            if (std::none_of(open.begin(), open.end(), [](bool flag) { return flag; }))
                break;
            if (code < 0 || code >= model::delay_codes) {
                width.truncated = true;
                break;
            }
            const auto errors = model::scan_point(link, step + code, trained_vref);
            for (int lane = 0; lane < model::byte_lanes; ++lane) {
                const auto index = static_cast<std::size_t>(lane);
                if (!open[index])
                    continue;
                if (errors[index] == 0)
                    (direction < 0 ? first : last)[index] = code;
                else
                    open[index] = false;
            }
        }
    }

    // delay span of the rising slicer's table, in UI
    width.worst_ui = 1e9;
    for (int lane = 0; lane < model::byte_lanes; ++lane) {
        const auto index = static_cast<std::size_t>(lane);
        const bool passed = at_trained[index] == 0;
        const double span = passed ? (tables.delay_rise.at(last[index]) - tables.delay_rise.at(first[index])) / tables.ui_ps : 0.0;
        width.worst_ui = std::min(width.worst_ui, span);
        std::printf("lane %d passes delay codes %d to %d\n", lane, passed ? first[index] : -1, passed ? last[index] : -1);
    }
    return width;
}

void write_trace(model::Link &link, const model::Bringup &trained, const std::string &path)
{
    std::ofstream out(path);
    if (!out)
        throw measure::InputError("cannot write " + path);
    out << "# trained delay " << trained.delay_code << " vref " << trained.vref_code << " step "
        << trained.insertion_step << "\n";
    out << "scan code";
    for (int lane = 0; lane < model::byte_lanes; ++lane)
        out << " errors" << lane;
    out << "\n";

    // delay scan at the trained reference and step, then the reference scan at the trained delay
    std::printf("trace: delay scan at vref code %d, insertion step %d\n", trained.vref_code, trained.insertion_step);
    std::fflush(stdout);
    for (int code = 0; code < model::delay_codes; ++code) {
        const auto errors = model::scan_point(link, trained.insertion_step * model::insertion_step_bit + code,
                                              trained.vref_code);
        out << "delay " << code;
        for (const long count : errors)
            out << " " << count;
        out << "\n";
    }
    std::printf("trace: reference scan at delay code %d, insertion step %d\n", trained.delay_code,
                trained.insertion_step);
    std::fflush(stdout);
    for (int code = 0; code < model::six_bit_codes; ++code) {
        const auto errors = model::scan_point(link, trained.delay(), code);
        out << "vref " << code;
        for (const long count : errors)
            out << " " << count;
        out << "\n";
    }
}

void print_margin(const std::vector<model::SlicerMargin> &margins, const model::CornerTables &tables, double cpu_s)
{
    const auto &width = margins[model::worst_width(margins)];
    const auto &height = margins[model::worst_height(margins)];
    const auto larger = [](const model::Bathtub &bathtub, double model::Tail::*sigma) {
        return std::max(bathtub.low.*sigma, bathtub.high.*sigma);
    };

    std::printf("margin estimate: %ld bits of each of the %zu slicers, a strobe delay scan at the trained reference "
                "and a threshold scan at the trained delay, dual-Dirac tails fitted on the Q scale to the innermost "
                "%.0f%% of each side's onsets and extrapolated to %.0e\n",
                margin_bits, margins.size(), 100 * model::tail_limit, model::target_ber);
    std::printf("margin estimate: noise %.3g mV rms from noise_mv of %s, the larger of the two .noise runs at the "
                "slicer input (driver low and driver high) at this corner\n",
                tables.noise_mv, tables.source.c_str());
    std::printf("margin estimate: jitter %.3g ps rms from jitter_ps of %s, the .noise run at the strobe receiver's "
                "pins over the strobe's slew there at this corner\n",
                tables.jitter_ps, tables.source.c_str());
    std::printf("margin estimate: includes intersymbol interference, crosstalk of the modelled neighbour lanes, each "
                "slicer's trimmed threshold and these two sigmas; leaves out supply noise, the noise and jitter of "
                "the strobe receiver, delay line, interpolator and slicers, crosstalk beyond the modelled "
                "waveforms, drift after training, and any PRBS31 pattern that the scanned bits did not hold except "
                "through the fitted tails\n");
    std::printf("margin estimate: width %.4g UI on slicer %d, tails of %.3g and %.3g ps and random %.3g and %.3g ps; "
                "height %.4g mV on slicer %d, tails of %.3g and %.3g mV and random %.3g and %.3g mV\n",
                width.width.opening() / tables.ui_ps, width.slicer, width.width.low.sigma, width.width.high.sigma,
                width.width.low.random_sigma, width.width.high.random_sigma, height.height.opening(), height.slicer,
                height.height.low.sigma, height.height.high.sigma, height.height.low.random_sigma,
                height.height.high.random_sigma);
    figure("margin_width_ui_1e12", width.width.opening() / tables.ui_ps);
    figure("margin_height_mv_1e12", height.height.opening());
    figure("margin_bits_per_point", static_cast<double>(margin_bits));
    figure("margin_noise_mv", tables.noise_mv);
    figure("margin_jitter_ps", tables.jitter_ps);
    figure("margin_width_tail_ps", larger(width.width, &model::Tail::sigma));
    figure("margin_width_random_ps", larger(width.width, &model::Tail::random_sigma));
    figure("margin_height_tail_mv", larger(height.height, &model::Tail::sigma));
    figure("margin_height_random_mv", larger(height.height, &model::Tail::random_sigma));
    figure("margin_cpu_s", cpu_s);
}

int train(const measure::Options &options)
{
    const model::CornerTables tables = model::read_tables(options.text("tables"));
    model::LinkOptions link_options;
    link_options.seed = options.has("seed") ? static_cast<std::uint64_t>(options.count("seed")) : 1;
    const long bits = options.has("bits") ? options.count("bits") : default_bits;
    link_options.insertion_shift_ps = options.has("shift-ps") ? options.number("shift-ps") : 0.0;

    model::Link link(tables, link_options);
    std::printf("model of %s: noise %.3g mV, jitter %.3g ps, seed %llu\n", tables.source.c_str(),
                tables.noise_mv, tables.jitter_ps, static_cast<unsigned long long>(link_options.seed));
    std::fflush(stdout);
    link.power_on();

    // run bring-up through ZQ, trim, eye-scan training and word alignment
    const model::Bringup trained = model::run_bringup(link, bringup_cycle_limit);
    int failures = model::training_failures(trained.status);
    if (!trained.finished)
        failures += 1;
    std::printf("bring-up %s after %ld clk62 cycles, status 0x%04x, step %d\n",
                trained.finished ? "finished" : "timed out", trained.cycles, trained.status, trained.step);
    std::fflush(stdout);

    // Eye width is the passing delay span of each lane in a register scan at the trained
    // reference, worst lane, in UI of the rising slicer's delay table.
    const Width width = scan_width(link, trained.insertion_step, trained.delay_code, trained.vref_code);
    if (options.has("trace"))
        write_trace(link, trained, options.text("trace"));
    model::leave_manual(link);

    // long PRBS31 run of the byte with noise and jitter
    const long words = (bits + 16 * model::byte_lanes - 1) / (16 * model::byte_lanes);
    std::printf("long run: %ld words a lane\n", words);
    std::fflush(stdout);
    link.measure(true);
    const model::PrbsRun run = model::prbs_run(link, words);
    link.measure(false);
    long errors = 0;
    long counted = 0;
    for (int lane = 0; lane < model::byte_lanes; ++lane) {
        errors += run.errors[static_cast<std::size_t>(lane)];
        counted += 16 * run.words[static_cast<std::size_t>(lane)];
    }

    // Eye height is the vertical opening of the noisy samples at the trained instants over
    // the long run, worse of the two slicers, worst lane.
    double height = 1e9;
    for (int lane = 0; lane < model::byte_lanes; ++lane)
        for (const auto edge : {model::Edge::rise, model::Edge::fall}) {
            const auto &opening = link.opening(lane, edge);
            height = std::min(height, opening.ones > 0 && opening.zeros > 0 ? opening.height() : 0.0);
        }

    // margin estimate at 1e-12 from a scan of every slicer at the trained codes
    std::vector<double> thresholds;
    for (int slicer = 0; slicer < 2 * model::byte_lanes; ++slicer)
        thresholds.push_back(model::slicer_threshold(tables, slicer, link.slicers().offsets()[static_cast<std::size_t>(slicer)],
                                                     trained.trim[static_cast<std::size_t>(slicer)]));
    const double before_margin = cpu_seconds();
    std::vector<model::SlicerMargin> margins;
    std::string margin_failure;
    try {
        margins = model::margin_scan(tables, trained.delay(), trained.vref_code, thresholds, margin_bits);
        if (options.has("scan"))
            model::write_scan(margins, tables.ui_ps, tables.level_high_mv() - tables.level_low_mv(),
                              options.text("scan"));
    } catch (const measure::InputError &error) {
        margin_failure = error.what();
    }
    const double margin_cpu = cpu_seconds() - before_margin;

    // untrimmed offsets of the sixteen slicers
    double sum = 0;
    for (std::size_t slicer = 2; slicer < link.slicers().offsets().size(); ++slicer)
        sum += link.slicers().offsets()[slicer] * link.slicers().offsets()[slicer];

    figure("zq_code", trained.zq_code);
    figure("zq_replica_code", link.zq_replica_code());
    figure("zq_code_straight", trained.zq_straight);
    figure("zq_code_swapped", trained.zq_swapped);
    figure("vref_code", trained.vref_code);
    figure("delay_code", trained.delay_code);
    figure("insertion_step", trained.insertion_step);
    figure("trim_rise_code", trained.trim[0]);
    figure("trim_fall_code", trained.trim[1]);
    figure("model_eye_height_mv", height);
    figure("model_eye_width_ui", width.worst_ui);
    figure("model_eye_width_truncated", width.truncated);
    figure("training_failures", failures);
    figure("training_truncated", (trained.status >> model::status_bit::truncated) & 1u);
    figure("bringup_status", trained.status);
    figure("model_errors", static_cast<double>(errors));
    figure("model_bits", static_cast<double>(counted));
    figure("noise_mv", tables.noise_mv);
    figure("jitter_ps", tables.jitter_ps);
    figure("slicer_offset_sigma_mv", model::slicer_offset_sigma_mv);
    figure("slicer_offset_rms_drawn_mv", std::sqrt(sum / (2 * model::byte_lanes - 2)));
    figure("zq_offset_mv", link.zq_comparator().offset_mv());
    if (margin_failure.empty())
        print_margin(margins, tables, margin_cpu);
    else
        std::printf("margin estimate: not made, %s\n", margin_failure.c_str());
    figure("cpu_s", cpu_seconds());
    return 0;
}

// The ZQ step of bring-up alone, on the same comparator offset as train with the same seed, so
// that the step, t0 and noise decks can run at the code that the logic will find
int zq(const measure::Options &options)
{
    const model::ZqTables tables = model::read_zq_tables(options.text("tables"));
    model::LinkOptions link_options;
    link_options.seed = options.has("seed") ? static_cast<std::uint64_t>(options.count("seed")) : 1;

    model::Link link(tables, link_options);
    std::printf("ZQ step on %s, seed %llu\n", tables.source.c_str(),
                static_cast<unsigned long long>(link_options.seed));
    std::fflush(stdout);
    link.power_on();

    // skip trim, training and word alignment
    link.write(model::reg::train, static_cast<std::uint16_t>(link.read(model::reg::train) | model::reg::skip_after_zq));
    const model::Bringup found = model::run_bringup(link, bringup_cycle_limit);
    int failures = model::training_failures(found.status);
    if (!found.finished)
        failures += 1;

    // the decks that follow drive podtx at this code, so the driver must hold the search's result
    if (link.zq_code() != found.zq_code || link.zq_replica_code() != found.zq_code) {
        std::printf("ZQ step left the driver at code %d and the replica at %d, ZQ reads %d\n", link.zq_code(),
                    link.zq_replica_code(), found.zq_code);
        failures += 1;
    }
    std::printf("ZQ step %s after %ld clk62 cycles, status 0x%04x\n", found.finished ? "finished" : "timed out",
                found.cycles, found.status);

    figure("zq_code", found.zq_code);
    figure("zq_replica_code", link.zq_replica_code());
    figure("zq_code_straight", found.zq_straight);
    figure("zq_code_swapped", found.zq_swapped);
    figure("zq_offset_mv", link.zq_comparator().offset_mv());
    figure("zq_failures", failures);
    figure("ron_pulldown_ohm", tables.ron.at(found.zq_code));
    figure("cpu_s", cpu_seconds());
    return failures == 0 ? 0 : 1;
}

int wave(const measure::Options &options)
{
    const model::CornerTables tables = model::read_tables(options.text("tables"));
    const auto victim = measure::read_bits(options.text("bits"));
    const auto left = measure::read_bits(options.text("left"));
    const auto right = measure::read_bits(options.text("right"));
    const long points = model::write_wave(tables, victim, left, right, options.number("step-ps"), options.text("out"));
    std::printf("wave: %zu bits, %ld points\n", victim.size(), points);
    figure("cpu_s", cpu_seconds());
    return 0;
}

}  // namespace

int main(int argc, char **argv)
{
    return measure::run_command(argc, argv, "dqmodel", usage,
                                {{"zq", {"tables", "seed"}, zq},
                                 {"train", {"tables", "seed", "bits", "trace", "scan", "shift-ps"}, train},
                                 {"wave", {"tables", "bits", "left", "right", "step-ps", "out"}, wave}},
                                1);
}
