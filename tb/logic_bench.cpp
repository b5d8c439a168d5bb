// Logic bench around the link model
#include "channel.hpp"
#include "link.hpp"
#include "measure.hpp"
#include "slicer.hpp"
#include "strobe.hpp"
#include "trainer.hpp"
#include "typed.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace {

constexpr long bench_scan_words = 64;
constexpr long bringup_limit = 200000;
constexpr long prbs_words = 2000;
constexpr double centring_limit_ui = 0.2;
constexpr int sweep_points = 50;

// At a fixed code the pull-down of a fast part calibrated to 40.4 ohm at -40 C reads 46.0 ohm at
// 125 C (design review R3-7)
constexpr double heating_ratio = 46.0 / 40.4;
constexpr long zq_update_words = 3000;

int failures = 0;
int cases = 0;
double worst_centring_ps = 0;

double cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec) * 1e-6;
}

// Checks of one case, each miss printed as it happens
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name))
    {
        std::printf("case %s\n", name_.c_str());
        std::fflush(stdout);
    }

    void check(bool ok, const std::string &what)
    {
        if (!ok) {
            ++misses_;
            std::printf("  miss: %s\n", what.c_str());
        }
    }

    void note(const std::string &text)
    {
        std::printf("  %s\n", text.c_str());
        std::fflush(stdout);
    }

    void finish()
    {
        ++cases;
        failures += misses_;
        std::printf("  %s: %s\n", name_.c_str(), misses_ == 0 ? "pass" : "FAIL");
        std::fflush(stdout);
    }

private:
    std::string name_;
    int misses_ = 0;
};

// Cases whose names start with this prefix, all of them when it is empty
std::string only;

void run_case(const std::string &name, const std::function<void(Case &)> &body)
{
    if (name.rfind(only, 0) != 0)
        return;
    Case bench_case(name);
    try {
        body(bench_case);
    } catch (const std::exception &error) {
        bench_case.check(false, std::string("exception: ") + error.what());
    }
    bench_case.finish();
}

std::string text(const char *format, ...) __attribute__((format(printf, 1, 2)));
std::string text(const char *format, ...)
{
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

bool has(std::uint16_t status, int bit) { return (status >> bit) & 1u; }

// Link after power-on, with the bench's short scans
struct Setup {
    model::Link link;
    Setup(const model::CornerTables &tables, const model::LinkOptions &options) : link(tables, options)
    {
        link.power_on();
        link.write(model::reg::scan_words, bench_scan_words);
    }
};

// Expected ZQ code of a comparator without offset, the last code that still asks for more
int expected_zq(const model::CornerTables &tables)
{
    int code = 0;
    for (int trial = 0; trial < model::six_bit_codes; ++trial)
        if (tables.zq.at(trial) > 0)
            code = trial;
    return code;
}

// ZQ tables of a part whose pull-down at every code is ratio times the resistance of these tables.
// The hot leg at code c conducts as the cold leg at the fractional code where 1/ron falls by ratio,
// so its comparator input is the cold table there, interpolated.
model::ZqTables heated(const model::ZqTables &cold, double ratio)
{
    const auto &ron = cold.ron.value;
    const int codes = model::six_bit_codes;
    model::ZqTables hot = cold;
    for (int code = 0; code < codes; ++code) {
        const double wanted = 1 / (ron[static_cast<std::size_t>(code)] * ratio);
        int below = 0;
        while (below < codes - 2 && 1 / ron[static_cast<std::size_t>(below + 1)] < wanted)
            ++below;
        const double low = 1 / ron[static_cast<std::size_t>(below)];
        const double high = 1 / ron[static_cast<std::size_t>(below + 1)];
        const double fraction = (wanted - low) / (high - low);
        const double zq_low = cold.zq.value[static_cast<std::size_t>(below)];
        const double zq_high = cold.zq.value[static_cast<std::size_t>(below + 1)];
        hot.zq.value[static_cast<std::size_t>(code)] = zq_low + (zq_high - zq_low) * fraction;
        hot.ron.value[static_cast<std::size_t>(code)] = ron[static_cast<std::size_t>(code)] * ratio;
    }
    return hot;
}

double largest_trim_step(const model::CornerTables &tables)
{
    double step = 0;
    for (const auto *trim : {&tables.trim_rise, &tables.trim_fall})
        for (int code = 1; code < model::six_bit_codes; ++code)
            step = std::max(step, std::fabs(trim->at(code) - trim->at(code - 1)));
    return step;
}

// Rising sampling instant at a delay (insertion step and code) against the noiseless eye centre, wrapped into one UI
double centring_error_ps(const model::CornerTables &tables, int delay, double shift_ps)
{
    const double crossing = (model::crossing_time(tables.step_rise) + model::crossing_time(tables.step_fall)) / 2;
    const double centre = crossing + tables.ui_ps / 2;
    const double instant = tables.t0_rise_ps + shift_ps + model::strobe_delay_ps(tables, model::Edge::rise, delay);
    double error = std::fmod(instant - centre, tables.ui_ps);
    if (error > tables.ui_ps / 2)
        error -= tables.ui_ps;
    if (error < -tables.ui_ps / 2)
        error += tables.ui_ps;
    return error;
}

// Bring-up with noise and jitter, giving the centring error; a full run also checks the codes and runs PRBS
struct Trained {
    double error_ps = 0;
    bool truncated = false;
};

Trained normal_bringup(Case &bench_case, const model::CornerTables &tables, double shift_ps, bool full)
{
    model::LinkOptions options;
    options.insertion_shift_ps = shift_ps;
    Setup setup(tables, options);
    auto &link = setup.link;
    const auto trained = model::run_bringup(link, bringup_limit);
    bench_case.note(text("done after %ld cycles, status 0x%04x, zq %d (%d, %d), vref %d, delay %d at step %d, "
                         "coarse window %d to %d, window %d to %d",
                         trained.cycles, trained.status, trained.zq_code, trained.zq_straight, trained.zq_swapped,
                         trained.vref_code, trained.delay_code, trained.insertion_step, trained.coarse_first,
                         trained.coarse_last, trained.window_first, trained.window_last));
    bench_case.check(trained.finished && trained.step == 7, text("bring-up ended at step %d", trained.step));
    bench_case.check(model::training_failures(trained.status) == 0, text("status 0x%04x", trained.status));

    // sampling point against the eye centre
    Trained result;
    result.error_ps = centring_error_ps(tables, trained.delay(), shift_ps);
    result.truncated = has(trained.status, model::status_bit::truncated);
    bench_case.note(text("centring error %.0f ps%s", result.error_ps, result.truncated ? ", truncated window" : ""));
    bench_case.check(std::fabs(result.error_ps) <= centring_limit_ui * tables.ui_ps, text("centring error %.0f ps", result.error_ps));
    if (!full)
        return result;

    const int zq = expected_zq(tables);
    bench_case.check(std::abs(trained.zq_code - zq) <= 1, text("ZQ code %d, expected %d", trained.zq_code, zq));

    // every slicer's threshold within a trim step and two noise sigmas of zero
    const double bound = largest_trim_step(tables) + 2 * tables.noise_mv;
    for (int slicer = 0; slicer < 2 * model::byte_lanes; ++slicer) {
        const double residual = model::slicer_threshold(
            tables, slicer, link.slicers().offsets()[static_cast<std::size_t>(slicer)], trained.trim[static_cast<std::size_t>(slicer)]);
        bench_case.check(std::fabs(residual) <= bound,
                         text("slicer %d keeps %.1f mV at trim code %d", slicer, residual, trained.trim[static_cast<std::size_t>(slicer)]));
    }

    model::leave_manual(link);
    const long errors = model::prbs_total(model::prbs_run(link, prbs_words));
    bench_case.check(errors == 0, text("%ld PRBS errors over %ld words a lane", errors, prbs_words));
    return result;
}

}  // namespace

int main(int argc, char **argv)
{
    const std::string folder = argc > 1 ? argv[1] : "tests/cases/logic";
    only = argc > 2 ? argv[2] : "";
    std::map<std::string, model::CornerTables> corners;
    std::map<std::string, model::CornerTables> crossings;
    try {
        for (const char *name : {"tt", "ss", "ff"})
            corners.emplace(name, model::read_typed_figures(folder + "/" + name + ".txt"));
        for (const char *name : {"ff_hot_high", "ff_hot_low"})
            crossings.emplace(name, model::read_typed_figures(folder + "/" + name + ".txt"));
    } catch (const std::exception &error) {
        std::printf("logic bench cannot start: %s\n", error.what());
        return 1;
    }
    const auto &typical = corners.at("tt");

    // normal bring-up at each corner's figures
    for (const auto &[name, tables] : corners)
        run_case("bringup_" + name, [&, &tables = tables](Case &bench_case) { normal_bringup(bench_case, tables, 0, true); });

    // normal bring-up at the fast hot crossings, where a truncated window is counted apart from failures
    int crossing_truncated = 0;
    for (const auto &[name, tables] : crossings)
        run_case("bringup_" + name, [&, &tables = tables](Case &bench_case) {
            crossing_truncated += normal_bringup(bench_case, tables, 0, true).truncated ? 1 : 0;
        });

    // ZQ pin open and shorted, each flagged with the nominal code kept
    for (const auto pin : {model::ZqPin::open, model::ZqPin::shorted}) {
        const bool open = pin == model::ZqPin::open;
        run_case(open ? "zq_open" : "zq_short", [&](Case &bench_case) {
            model::LinkOptions options;
            options.zq_pin = pin;
            Setup setup(typical, options);
            const auto trained = model::run_bringup(setup.link, bringup_limit);
            const int bit = open ? model::status_bit::zq_open : model::status_bit::zq_short;
            bench_case.note(text("status 0x%04x, zq %d (%d, %d)", trained.status, trained.zq_code, trained.zq_straight, trained.zq_swapped));
            bench_case.check(trained.finished, "bring-up did not finish");
            bench_case.check(has(trained.status, bit), open ? "ZQ_OPEN not set" : "ZQ_SHORT not set");
            bench_case.check(trained.zq_code == 32 && setup.link.zq_code() == 32, text("ZQ code %d, nominal 32 expected", trained.zq_code));
        });
    }

    // the ZQ code is the mean of the straight and swapped passes, so a comparator offset cancels
    run_case("zq_mean", [&](Case &bench_case) {
        const int zq = expected_zq(typical);
        for (const double offset : {25.0, -25.0}) {
            model::LinkOptions options;
            options.zq_offset_mv = offset;
            Setup setup(typical, options);
            const auto trained = model::run_bringup(setup.link, bringup_limit);
            const int mean = (trained.zq_straight + trained.zq_swapped + 1) / 2;
            bench_case.note(text("offset %+.0f mV: passes %d and %d, code %d", offset, trained.zq_straight, trained.zq_swapped, trained.zq_code));
            bench_case.check(std::abs(trained.zq_straight - trained.zq_swapped) >= 4, "the offset did not split the passes");
            bench_case.check(trained.zq_code == mean, text("code %d is not the mean %d", trained.zq_code, mean));
            bench_case.check(std::abs(trained.zq_code - zq) <= 1, text("code %d, expected %d", trained.zq_code, zq));
        }
    });

    // no strobe, so the FIFO never fills
    run_case("no_strobe", [&](Case &bench_case) {
        model::LinkOptions options;
        options.strobe = false;
        Setup setup(typical, options);
        const auto trained = model::run_bringup(setup.link, bringup_limit);
        bench_case.note(text("status 0x%04x at step %d", trained.status, trained.step));
        bench_case.check(trained.finished, "bring-up did not finish");
        bench_case.check(has(trained.status, model::status_bit::no_strobe), "NO_STROBE not set");
    });

    // dead pin stuck low and stuck high, with no passing point and NO_PASS set
    for (const auto stuck : {model::Stuck::low, model::Stuck::high}) {
        const bool low = stuck == model::Stuck::low;
        run_case(low ? "stuck_low" : "stuck_high", [&](Case &bench_case) {
            model::LinkOptions options;
            options.stuck[low ? 2 : 5] = stuck;
            Setup setup(typical, options);
            const auto trained = model::run_bringup(setup.link, bringup_limit);
            bench_case.note(text("lane %d stuck %s: status 0x%04x at step %d", low ? 2 : 5, low ? "low" : "high", trained.status, trained.step));
            bench_case.check(trained.finished, "bring-up did not finish");
            bench_case.check(has(trained.status, model::status_bit::no_pass), "NO_PASS not set");
        });
    }

    // delay-code changes with a runt clock at each, which the receive reset must hide
    run_case("delay_slip", [&](Case &bench_case) {
        model::LinkOptions options;
        options.runt_at_code_change = true;
        Setup setup(typical, options);
        auto &link = setup.link;
        const auto trained = model::run_bringup(link, bringup_limit);
        bench_case.note(text("%ld code changes, %ld runts counted, %ld applied, status 0x%04x", link.code_changes(),
                             link.runts(), link.runts_applied(), trained.status));
        bench_case.check(link.runts() > 50, "too few code changes to test");
        bench_case.check(link.runts_applied() == 0, text("%ld runts reached des24 and the FIFO", link.runts_applied()));
        bench_case.check(link.unprotected_changes() == 0,
                         text("%ld delay changes outside the receive reset", link.unprotected_changes()));
        bench_case.check(trained.finished && model::training_failures(trained.status) == 0, text("status 0x%04x", trained.status));
        model::leave_manual(link);
        const long errors = model::prbs_total(model::prbs_run(link, prbs_words));
        bench_case.check(errors == 0, text("%ld PRBS errors after the slips", errors));
    });

    // A delay code that passes another code outside the receive reset clocks des24 and the FIFO
    // with runts. Expected: both runts reach them, the received bits slip, and the checker counts
    // a burst of errors while it locks again, then none.
    run_case("runt_unprotected", [&](Case &bench_case) {
        model::LinkOptions options;
        options.runt_at_code_change = true;
        Setup setup(typical, options);
        auto &link = setup.link;
        const auto trained = model::run_bringup(link, bringup_limit);
        bench_case.check(trained.finished && model::training_failures(trained.status) == 0, text("status 0x%04x", trained.status));
        model::leave_manual(link);
        const long before = model::prbs_total(model::prbs_run(link, prbs_words));
        const long applied = link.runts_applied();

        // pass through the code with bit 2 flipped for half a clk250 cycle
        link.write(model::reg::ctrl, model::reg::clear);
        link.glitch_delay(trained.delay() ^ 4);
        link.clk62(prbs_words);
        long burst = 0;
        for (int lane = 0; lane < model::byte_lanes; ++lane)
            burst += link.read(model::reg::err + lane);
        const long after = model::prbs_total(model::prbs_run(link, prbs_words));
        bench_case.note(text("runts counted %ld, applied %ld before the glitch and %ld after it, %ld unprotected changes; "
                             "PRBS errors %ld before, %ld in the glitch's run, %ld after",
                             link.runts(), applied, link.runts_applied(), link.unprotected_changes(), before, burst, after));
        bench_case.check(applied == 0, text("%ld runts applied during bring-up", applied));
        bench_case.check(link.runts_applied() == 2 && link.unprotected_changes() == 2,
                         text("%ld runts applied and %ld unprotected changes, 2 expected", link.runts_applied(), link.unprotected_changes()));
        bench_case.check(before == 0 && after == 0, "PRBS errors away from the glitch");
        bench_case.check(burst > 0, "the runts left no error, so the hazard is not modelled");
    });

    // truncated windows, with the insertion delay swept over one UI at ff and tt
    for (const char *name : {"ff", "tt"}) {
        const auto &tables = corners.at(name);
        run_case(std::string("insertion_sweep_") + name, [&](Case &bench_case) {
            double worst = 0;
            int truncated = 0;
            for (int point = 0; point < sweep_points; ++point) {
                const double shift = static_cast<double>(point) / sweep_points;
                bench_case.note(text("shift %.2f UI", shift));
                const Trained trained = normal_bringup(bench_case, tables, shift * tables.ui_ps, false);
                worst = std::max(worst, std::fabs(trained.error_ps));
                truncated += trained.truncated ? 1 : 0;
            }
            worst_centring_ps = std::max(worst_centring_ps, worst);
            bench_case.note(text("worst centring error over %d phases at %s: %.0f ps, %d truncated", sweep_points, name, worst, truncated));
        });
    }

    // Background ZQ update. Expected: bring-up on the tt figures leaves code 22 on both the driver's
    // and the replica's bus. The pull-down then rises by R3-7's 46.0/40.4 at every code, which moves
    // the hot comparator table's zero crossing from between codes 22 and 23 to between 31 and 32.
    // With the update off neither bus moves. With it on, every 256 cycles, and lane 0 selected, the
    // search finds 31 (one code either side for what the straight and swapped mean leaves of the
    // comparator's offset), and the driver walks there in 9 single steps, each at a clk62 edge with
    // lane 0's pin bits before, at and after the edge high, with no PRBS error on any lane.
    run_case("zq_background", [&](Case &bench_case) {
        model::LinkOptions options;
        Setup setup(typical, options);
        auto &link = setup.link;
        const auto trained = model::run_bringup(link, bringup_limit);
        bench_case.check(trained.finished && model::training_failures(trained.status) == 0, text("status 0x%04x", trained.status));
        bench_case.check(link.zq_code() == trained.zq_code && link.zq_replica_code() == trained.zq_code,
                         text("after bring-up the driver has code %d and the replica %d, ZQ reads %d", link.zq_code(),
                              link.zq_replica_code(), trained.zq_code));
        model::leave_manual(link);

        // heat the part: the replica leg's comparator reads the hot tables from here on
        const model::ZqTables hot = heated(typical, heating_ratio);
        link.set_zq_tables(hot);
        int expected = 0;
        for (int code = 0; code < model::six_bit_codes; ++code)
            if (hot.zq.at(code) > 0)
                expected = code;
        bench_case.note(text("bring-up code %d, %.1f ohm cold and %.1f ohm hot; the hot search should find %d, %.1f ohm",
                             trained.zq_code, typical.ron.at(trained.zq_code), hot.ron.at(trained.zq_code), expected,
                             hot.ron.at(expected)));

        // nothing moves while the update is off
        link.clk62(1000);
        bench_case.check(link.zq_code() == trained.zq_code && link.zq_replica_code() == trained.zq_code,
                         text("with the update off the codes moved to %d and %d", link.zq_code(), link.zq_replica_code()));

        // watch every change of the driver's code, and lane 0's pin bits at the serialiser around it
        const double ui = typical.ui_ps;
        int last = link.zq_code();
        long changes = 0;
        long jumps = 0;
        long low_pins = 0;
        long first_cycle = -1;
        long last_cycle = -1;
        link.on_clk62([&] {
            const int code = link.zq_code();
            if (code == last)
                return;
            ++changes;
            if (std::abs(code - last) != 1)
                ++jumps;
            const long at = static_cast<long>(std::floor(link.now_ps() / ui));
            for (long bit = at - 1; bit <= at + 1; ++bit)
                if (!link.channel().bit(0, bit))
                    ++low_pins;
            if (first_cycle < 0)
                first_cycle = link.clk62_count();
            last_cycle = link.clk62_count();
            last = code;
        });
        link.write(model::reg::zq_period, 0);
        link.write(model::reg::zq_update, model::reg::zq_update_enable | (1u << model::reg::zq_update_lanes_shift));
        const auto run = model::prbs_run(link, zq_update_words);
        link.on_clk62(nullptr);

        const auto status = link.read(model::reg::zq_status);
        const int target = status & 0x3f;
        const bool fault = (status >> 6) & 1u;
        const int steps = status >> 8;
        const long errors = model::prbs_total(run);
        bench_case.note(text("driver %d to %d in %ld changes between clk62 cycles %ld and %ld, replica %d, ZQ_STATUS 0x%04x, "
                             "%ld PRBS errors over %ld words a lane",
                             trained.zq_code, link.zq_code(), changes, first_cycle, last_cycle, link.zq_replica_code(),
                             status, errors, zq_update_words));
        bench_case.check(std::abs(target - expected) <= 1, text("the search found %d, expected %d", target, expected));
        bench_case.check(!fault, "the search flagged an end of the range");
        bench_case.check(link.zq_code() == target, text("the driver stopped at %d, short of %d", link.zq_code(), target));
        bench_case.check(changes == std::abs(target - trained.zq_code) && steps == changes,
                         text("%ld changes and %d counted steps from %d to %d", changes, steps, trained.zq_code, target));
        bench_case.check(jumps == 0, text("%ld changes were more than one step", jumps));
        bench_case.check(low_pins == 0, text("%ld pin bits were low around a change", low_pins));
        bench_case.check(errors == 0, text("%ld PRBS errors while the code moved", errors));
    });

    // whole mission words read back aligned after word alignment
    run_case("mission_words", [&](Case &bench_case) {
        model::LinkOptions options;
        Setup setup(typical, options);
        auto &link = setup.link;
        const auto trained = model::run_bringup(link, bringup_limit);
        bench_case.check(trained.finished && model::training_failures(trained.status) == 0, text("status 0x%04x", trained.status));
        std::string slips;
        for (const int slip : trained.slip)
            slips += " " + std::to_string(slip);
        bench_case.note("slips" + slips);
        model::leave_manual(link);
        link.write(model::reg::ctrl, model::reg::mission);

        // send a counter pattern, different on each lane, and record what comes back
        constexpr long words = 300;
        std::vector<std::vector<std::uint16_t>> sent(model::byte_lanes), received(model::byte_lanes);
        long index = 0;
        link.on_clk62([&] {
            for (int lane = 0; lane < model::byte_lanes; ++lane) {
                const auto word = static_cast<std::uint16_t>((index * 0x9e37 + lane * 0x1357 + 0x0101) & 0xffff);
                link.set_tx_word(lane, word);
                sent[static_cast<std::size_t>(lane)].push_back(word);
                received[static_cast<std::size_t>(lane)].push_back(link.rx_word(lane));
            }
            ++index;
        });
        link.clk62(words);
        link.on_clk62(nullptr);

        for (int lane = 0; lane < model::byte_lanes; ++lane) {
            const auto &out = sent[static_cast<std::size_t>(lane)];
            const auto &in = received[static_cast<std::size_t>(lane)];
            long found = -1;
            for (long latency = 1; latency < 64 && found < 0; ++latency) {
                bool all = true;
                for (long k = 100; k < words && all; ++k)
                    all = in[static_cast<std::size_t>(k)] == out[static_cast<std::size_t>(k - latency)];
                if (all)
                    found = latency;
            }
            bench_case.check(found > 0, text("lane %d never reads back whole words", lane));
            if (lane == 0)
                bench_case.note(text("lane 0 latency %ld words", found));
        }
    });

    // register access
    run_case("registers", [&](Case &bench_case) {
        model::LinkOptions options;
        model::Link link(typical, options);
        link.power_on();
        const std::vector<std::pair<int, std::uint16_t>> resets = {
            {0x00, 0x0000}, {0x01, 0x0000}, {0x03, 0x0020}, {0x04, 0x2020}, {0x05, 0x001c}, {0x06, 0x0000},
            {0x07, 0x1c00}, {0x08, 0x0100}, {0x09, 0x001c}, {0x0a, 0x0000}, {0x0f, 0x0000}, {0x10, 0x2020},
            {0x17, 0x2020}, {0x18, 0x0000}, {0x20, 0x0000}, {0x28, 0xff00}, {0x29, 0x00f4}, {0x2a, 0x0020},
            {0x2b, 0x0000}, {0x3f, 0x0000}};
        for (const auto &[address, value] : resets) {
            const auto got = link.read(address);
            bench_case.check(got == value, text("register 0x%02x resets to 0x%04x, expected 0x%04x", address, got, value));
        }

        // read-write fields, overrides reaching the ports, and W1 bits that read 0
        link.write(0x07, 0x1234);
        bench_case.check(link.read(0x07) == 0x1234, "SCAN_POINT does not read back");
        link.write(0x08, 0x00aa);
        bench_case.check(link.read(0x08) == 0x00aa, "SCAN_WORDS does not read back");
        link.write(0x06, 0x8000 | 200);
        link.clk62(40);
        bench_case.check(link.delay_code() == 200, text("DLY override gives port code %d", link.delay_code()));
        link.write(0x06, 0x8000 | 0x0100 | 200);
        link.clk62(40);
        bench_case.check(link.delay_code() == 200 && link.insertion_step() == 1,
                         text("DLY override with the step gives port code %d at step %d", link.delay_code(), link.insertion_step()));
        bench_case.check(link.read(0x06) == (0x8000 | 0x0100 | 200), text("DLY reads 0x%04x", link.read(0x06)));
        link.write(0x07, 0xd234);
        bench_case.check(link.read(0x07) == 0x5234, text("SCAN_POINT with the step bit reads 0x%04x", link.read(0x07)));
        link.write(0x03, 0x8000 | 9);
        link.clk62(2);
        bench_case.check(link.zq_code() == 9, text("ZQ override gives port code %d", link.zq_code()));
        link.write(0x13, 0x8000 | (40 << 8) | 12);
        link.clk62(2);
        bench_case.check(link.trim_code(6) == 12 && link.trim_code(7) == 40,
                         text("TRIM_3 override gives codes %d and %d", link.trim_code(6), link.trim_code(7)));
        link.write(0x01, 0xffff);
        bench_case.check(link.read(0x01) == 0, "STATUS takes a write");
        link.write(0x00, model::reg::clear);
        bench_case.check(link.read(0x00) == 0, "CLEAR reads back");
    });

    // error injection on the trained link
    run_case("inject", [&](Case &bench_case) {
        model::LinkOptions options;
        Setup setup(typical, options);
        auto &link = setup.link;
        model::run_bringup(link, bringup_limit);
        model::leave_manual(link);
        link.write(model::reg::ctrl, model::reg::clear);
        link.write(model::reg::inject, 0xa5);
        link.clk62(200);
        for (int lane = 0; lane < model::byte_lanes; ++lane) {
            const long want = (0xa5 >> lane) & 1 ? 3 : 0;
            const long got = link.read(model::reg::err + lane);
            bench_case.check(got == want, text("lane %d counts %ld errors, expected %ld", lane, got, want));
        }
    });

    // reference settling of a large step before the scan counts, on the ss ladder
    run_case("vref_settle", [&](Case &bench_case) {
        const auto &slow = corners.at("ss");
        const auto total = [](const std::array<long, model::byte_lanes> &errors) {
            long sum = 0;
            for (const long count : errors)
                sum += count;
            return sum;
        };

        // at the edge of the delay window the reference range is narrow, so both of its ends are in reach
        const auto edge_errors = [&](const model::CornerTables &tables, long &from_below, long &from_above) {
            model::LinkOptions options;
            options.noise = false;
            Setup setup(tables, options);
            auto &link = setup.link;
            const auto trained = model::run_bringup(link, bringup_limit);
            const int delay = trained.insertion_step * model::insertion_step_bit + trained.window_first;
            int lowest = trained.vref_code;
            int highest = trained.vref_code;
            while (lowest > 0 && total(model::scan_point(link, delay, lowest - 1)) == 0)
                --lowest;
            while (highest < model::six_bit_codes - 1 && total(model::scan_point(link, delay, highest + 1)) == 0)
                ++highest;

            // approach each end with a full-range step
            model::scan_point(link, delay, model::six_bit_codes - 1);
            from_above = total(model::scan_point(link, delay, highest));
            model::scan_point(link, delay, 0);
            from_below = total(model::scan_point(link, delay, lowest));
            bench_case.note(text("settle %.0f ns, delay code %d at step %d: codes %d to %d pass, errors %ld from code 63 and %ld from code 0",
                                 tables.vref_settle_ns, trained.window_first, trained.insertion_step, lowest, highest,
                                 from_above, from_below));
            bench_case.check(lowest > 0 && highest < model::six_bit_codes - 1, "the reference range has no edge in reach");
        };
        long below = 0;
        long above = 0;
        edge_errors(slow, below, above);
        bench_case.check(below == 0 && above == 0, "a large reference step was counted before it settled");

        // a ladder that needs 1 us, several times the logic's wait and discarded words, must
        // show the hazard, so the case can fail
        auto sluggish = slow;
        sluggish.vref_settle_ns = 1000;
        edge_errors(sluggish, below, above);
        bench_case.check(below + above > 0, "a 1 us ladder shows no error, so the case cannot fail");
    });

    std::printf("worst_centring_error_ps = %.1f\n", worst_centring_ps);
    std::printf("crossing_truncated = %d\n", crossing_truncated);
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", cases);
    std::printf("cpu_s = %.1f\n", cpu_seconds());
    return 0;
}
