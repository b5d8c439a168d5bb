// Link model tests, Verilated logic
#include "channel.hpp"
#include "check.hpp"
#include "link.hpp"
#include "prbs31.hpp"
#include "trainer.hpp"
#include "typed.hpp"

#include "Vdq_logic.h"
#include "verilated.h"

#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using check::run;

constexpr long kat_bits = 1000000;
constexpr long skip_bits = 256;

// Pin streams of every lane from tx_d_o, d0 first, in PRBS mode after reset
std::vector<std::vector<std::uint8_t>> pin_streams(long bits)
{
    VerilatedContext context;
    Vdq_logic logic(&context);
    logic.clk250_i = 0;
    logic.rst_ni = 1;
    logic.eval();

    // clock the reset synchroniser high first, so that dropping rst_ni resets every flop
    for (int cycle = 0; cycle < 2; ++cycle) {
        logic.clk250_i = 1;
        logic.eval();
        logic.clk250_i = 0;
        logic.eval();
    }
    logic.rst_ni = 0;
    logic.eval();
    logic.rst_ni = 1;
    logic.eval();

    std::vector<std::vector<std::uint8_t>> streams(model::byte_lanes);
    const long cycles = (bits + skip_bits) / 4 + 1;
    for (long cycle = 0; cycle < cycles; ++cycle) {
        logic.clk250_i = 1;
        logic.eval();
        for (int lane = 0; lane < model::byte_lanes; ++lane)
            for (int k = 0; k < 4; ++k)
                streams[static_cast<std::size_t>(lane)].push_back((logic.tx_d_o >> (4 * lane + k)) & 1u);
        logic.clk250_i = 0;
        logic.eval();
    }
    logic.final();
    for (auto &stream : streams)
        stream.erase(stream.begin(), stream.begin() + skip_bits);
    return streams;
}

std::uint32_t state_of(const std::vector<std::uint8_t> &bits)
{
    std::uint32_t state = 0;
    for (int i = 0; i < 31; ++i)
        state |= static_cast<std::uint32_t>(bits[static_cast<std::size_t>(i)]) << i;
    return state;
}

// First position where the stream leaves the serial LFSR started from state, jumped by offset
long first_mismatch(const std::vector<std::uint8_t> &bits, std::uint32_t state, std::uint64_t offset, long count)
{
    prbs::Prbs31 reference(state);
    reference.jump(offset);
    for (long n = 0; n < count; ++n)
        if (reference.next() != bits[static_cast<std::size_t>(n)])
            return n;
    return -1;
}

model::CornerTables typical()
{
    return model::read_typed_figures("tests/cases/logic/tt.txt");
}

// Link options without noise and with every slicer offset at zero
model::LinkOptions quiet_options()
{
    model::LinkOptions options;
    options.noise = false;
    options.slicer_offsets_mv = std::vector<double>(2 * model::byte_lanes, 0.0);
    return options;
}

// Typical figures with the lane-0 slicers 20 mV above and 15 mV below the reference at code 32
model::CornerTables unequal_trims()
{
    auto figures = model::read_figures("tests/cases/logic/tt.txt");
    figures["slicer_offset_rise_mv"] = 20;
    figures["slicer_offset_fall_mv"] = -15;
    return model::tables_from_figures(figures, "tt figures with unequal slicer offsets");
}

long total(const std::array<long, model::byte_lanes> &errors)
{
    long sum = 0;
    for (const long count : errors)
        sum += count;
    return sum;
}

// Delay code whose rising instant lies nearest the eye centre, half a UI after the crossing, or a time from it
int centre_code(const model::CornerTables &tables, int step = 0, double from_centre_ps = 0)
{
    const double centre = (model::crossing_time(tables.step_rise) + model::crossing_time(tables.step_fall)) / 2 +
                          tables.ui_ps / 2 + from_centre_ps;
    int best = 0;
    double best_error = tables.ui_ps;
    for (int code = 0; code < model::delay_codes; ++code) {
        const double delay = model::strobe_delay_ps(tables, model::Edge::rise, step * model::insertion_step_bit + code);
        const double error = std::remainder(tables.t0_rise_ps + delay - centre, tables.ui_ps);
        if (std::fabs(error) < best_error) {
            best_error = std::fabs(error);
            best = code;
        }
    }
    return best;
}

}  // namespace

int main()
{
    std::printf("serialising %ld bits a lane from the Verilated generator\n", kat_bits);
    std::fflush(stdout);
    const auto streams = pin_streams(kat_bits);
    const std::uint32_t start = state_of(streams[0]);

    run("serialised generator matches a serial LFSR over 10^6 bits", [&] {
        if (start == 0)
            return std::string("lane 0 starts with 31 zeros");
        const long at = first_mismatch(streams[0], start, 0, kat_bits);
        return at < 0 ? std::string() : "lane 0 leaves the LFSR at bit " + std::to_string(at);
    });

    run("lane k sits k 2^27 bits along", [&] {
        for (int lane = 1; lane < model::byte_lanes; ++lane) {
            const long at = first_mismatch(streams[static_cast<std::size_t>(lane)], start,
                                           static_cast<std::uint64_t>(lane) * prbs::lane_offset, kat_bits);
            if (at >= 0)
                return "lane " + std::to_string(lane) + " leaves the LFSR at bit " + std::to_string(at);
        }
        return std::string();
    });

    run("an offset one bit off is caught", [&] {
        const long at = first_mismatch(streams[3], start, 3 * prbs::lane_offset + 1, 1000);
        return at >= 0 ? std::string() : std::string("lane 3 also matches 3 2^27 + 1");
    });

    run("register reset values and read-back", [&] {
        const auto tables = typical();
        model::LinkOptions options;
        options.noise = false;
        model::Link link(tables, options);
        link.power_on();
        const std::pair<int, std::uint16_t> resets[] = {
            {model::reg::ctrl, 0x0000}, {model::reg::status, 0x0000}, {model::reg::zq_passes, 0x2020},
            {model::reg::vref, 0x001c}, {model::reg::scan_point, 0x1c00}, {model::reg::scan_words, 0x0100},
            {model::reg::train, 0x001c}, {model::reg::trim + 5, 0x2020}, {model::reg::err + 7, 0x0000}};
        for (const auto &[address, value] : resets) {
            const auto got = link.read(address);
            if (got != value)
                return "register " + std::to_string(address) + " resets to " + std::to_string(got) +
                       ", expected " + std::to_string(value);
        }
        link.write(model::reg::scan_words, 0x0123);
        link.write(model::reg::train, 0x0021);
        if (link.read(model::reg::scan_words) != 0x0123 || link.read(model::reg::train) != 0x0021)
            return std::string("SCAN_WORDS or TRAIN does not read back");

        // an override drives the port
        link.write(model::reg::vref, 0x8000 | 17);
        link.clk62(2);
        if (link.vref_code() != 17)
            return "VREF override gives port code " + std::to_string(link.vref_code());
        return std::string();
    });

    run("noiseless link at a manual point counts no errors, INJECT three a lane", [&] {
        const auto tables = typical();
        model::Link link(tables, quiet_options());
        link.power_on();
        link.write(model::reg::scan_words, 64);

        const int code = centre_code(tables);
        const auto clean = model::scan_point(link, code, 31);
        for (int lane = 0; lane < model::byte_lanes; ++lane)
            if (clean[static_cast<std::size_t>(lane)] != 0)
                return "lane " + std::to_string(lane) + " has " + std::to_string(clean[static_cast<std::size_t>(lane)]) + " errors";
        model::leave_manual(link);
        link.write(model::reg::dly, static_cast<std::uint16_t>(0x8000 | code));
        link.write(model::reg::vref, 0x8000 | 31);
        link.clk62(200);
        link.write(model::reg::ctrl, model::reg::clear);
        link.write(model::reg::inject, 0x05);
        link.clk62(64);
        const long lane0 = link.read(model::reg::err + 0);
        const long lane1 = link.read(model::reg::err + 1);
        const long lane2 = link.read(model::reg::err + 2);
        if (lane0 != 3 || lane1 != 0 || lane2 != 3)
            return "ERR after INJECT 0x05: " + std::to_string(lane0) + " " + std::to_string(lane1) + " " +
                   std::to_string(lane2) + ", expected 3 0 3";
        return std::string();
    });

    run("a scan point at the insertion step samples the step later", [&] {
        const auto tables = typical();
        model::Link link(tables, quiet_options());
        link.power_on();
        link.write(model::reg::scan_words, 64);

        // a code that samples half a UI less the step after the centre reaches the crossing with the step
        const int code = centre_code(tables, 0, tables.ui_ps / 2 - tables.insertion_step_rise_ps);
        const int stepped = model::insertion_step_bit + centre_code(tables, 1);
        std::printf("  centre code %d at step 1, code %d reaches the crossing with the step\n",
                    stepped % model::delay_codes, code);
        if (total(model::scan_point(link, code, 31)) != 0)
            return "code " + std::to_string(code) + " fails without the step";
        const auto clean = model::scan_point(link, stepped, 31);
        if (link.delay() != stepped)
            return "the scan point drives delay " + std::to_string(link.delay()) + ", expected " + std::to_string(stepped);
        for (int lane = 0; lane < model::byte_lanes; ++lane)
            if (clean[static_cast<std::size_t>(lane)] != 0)
                return "lane " + std::to_string(lane) + " has " + std::to_string(clean[static_cast<std::size_t>(lane)]) +
                       " errors at the step-1 centre";
        if (total(model::scan_point(link, model::insertion_step_bit + code, 31)) == 0)
            return "code " + std::to_string(code) + " still passes with the step";
        model::leave_manual(link);
        return std::string();
    });

    run("opening at the sampling instants is the swing with sharp edges", [&] {
        auto figures = model::read_figures("tests/cases/logic/tt.txt");
        figures["rise_tau_ps"] = 1;
        figures["fall_tau_ps"] = 1;
        figures["xtalk_mv"] = 0;
        const auto sharp = model::tables_from_figures(figures, "sharp tt figures");
        model::Link link(sharp, quiet_options());
        link.power_on();
        link.write(model::reg::dly, static_cast<std::uint16_t>(0x8000 | centre_code(sharp)));
        link.write(model::reg::vref, 0x8000 | 31);
        link.clk62(100);
        link.measure(true);
        link.clk62(200);
        link.measure(false);
        const double swing = figures["level_high_mv"] - figures["level_low_mv"];
        for (int lane = 0; lane < model::byte_lanes; ++lane)
            for (const auto edge : {model::Edge::rise, model::Edge::fall}) {
                const auto &opening = link.opening(lane, edge);
                if (opening.ones < 500 || opening.zeros < 500)
                    return "lane " + std::to_string(lane) + " has " + std::to_string(opening.ones) + " ones and " +
                           std::to_string(opening.zeros) + " zeros";
                if (std::fabs(opening.height() - swing) > 0.01)
                    return "lane " + std::to_string(lane) + " opens " + std::to_string(opening.height()) + " mV";
            }
        return std::string();
    });

    run("each trained trim code cancels its own slicer's offset", [&] {
        const auto tables = unequal_trims();
        model::LinkOptions options;
        options.noise = false;
        model::Link link(tables, options);
        link.power_on();

        // ZQ and trim only, so the codes come straight from each slicer's own search
        link.write(model::reg::train, static_cast<std::uint16_t>(link.read(model::reg::train) | 0xc000));
        const auto trained = model::run_bringup(link, 400000);
        const double step = tables.trim_rise.at(33) - tables.trim_rise.at(32);
        const double rise = model::slicer_threshold(tables, 0, link.slicers().offsets()[0], trained.trim[0]);
        const double fall = model::slicer_threshold(tables, 1, link.slicers().offsets()[1], trained.trim[1]);
        const double crossed = model::slicer_threshold(tables, 1, link.slicers().offsets()[1], trained.trim[0]);
        std::printf("  offsets %+.1f and %+.1f mV: rising code %d leaves %+.2f mV, falling code %d leaves %+.2f mV,"
                    " the rising code on the falling slicer %+.2f mV\n", link.slicers().offsets()[0],
                    link.slicers().offsets()[1], trained.trim[0], rise, trained.trim[1], fall, crossed);
        if (!trained.finished || model::training_failures(trained.status) != 0)
            return "bring-up ended with status " + std::to_string(trained.status);
        if (trained.trim[0] == trained.trim[1])
            return "both slicers trained to code " + std::to_string(trained.trim[0]);
        if (std::fabs(rise) > step || std::fabs(fall) > step)
            return std::string("a slicer keeps more than a trim step of offset");
        if (std::fabs(crossed) < 5 * step)
            return std::string("the rising code would also suit the falling slicer, so the case cannot see a swap");
        return std::string();
    });

    run("a TRIM override with unequal codes reaches the slicer of each field", [&] {
        // rising code 0 puts its slicer 940 mV low, so it decides 1 at every bit; falling code 63
        // puts its slicer 915 mV high, so it decides 0; des24 carries the rising slicer in q0 and q2
        auto figures = model::read_figures("tests/cases/logic/tt.txt");
        figures["trim_step_mv"] = 30;
        figures["slicer_offset_rise_mv"] = 20;
        figures["slicer_offset_fall_mv"] = -15;
        const auto tables = model::tables_from_figures(figures, "tt figures with a 30 mV trim step");
        model::Link link(tables, quiet_options());
        link.power_on();
        link.write(model::reg::dly, static_cast<std::uint16_t>(0x8000 | centre_code(tables)));
        link.write(model::reg::vref, 0x8000 | 31);
        std::string problem;
        for (const auto &[rise, fall] : {std::make_pair(0, 63), std::make_pair(63, 0)}) {
            link.write(model::reg::trim, static_cast<std::uint16_t>(0x8000 | (fall << 8) | rise));
            link.clk62(100);
            const int word = link.rx_word(0);
            const int expected = rise == 0 ? 0x5555 : 0xaaaa;
            std::printf("  TRIM_0 rising %d, falling %d: ports %d and %d, lane 0 receives 0x%04x\n", rise, fall,
                        link.trim_code(0), link.trim_code(1), word);
            if (link.trim_code(0) != rise || link.trim_code(1) != fall)
                problem += "TRIM_0 drives codes " + std::to_string(link.trim_code(0)) + " and " +
                           std::to_string(link.trim_code(1)) + "; ";
            if (word != expected)
                problem += "lane 0 receives " + std::to_string(word) + ", expected " + std::to_string(expected) + "; ";
            if (link.trim_code(2) != 32 || link.trim_code(3) != 32)
                problem += "TRIM_0 moved lane 1's codes; ";
        }
        return problem;
    });

    run("the ZQ step on the ZQ tables alone finds the whole link's codes, and the link has no analog parts", [&] {
        const auto tables = typical();
        const model::ZqTables zq_tables = tables;
        for (const std::uint64_t seed : {1, 7}) {
            model::LinkOptions options;
            options.seed = seed;
            model::Link whole(tables, options);
            model::Link alone(zq_tables, options);
            std::vector<std::array<double, 4>> found;
            for (model::Link *link : {&whole, &alone}) {
                link->power_on();
                link->write(model::reg::train,
                            static_cast<std::uint16_t>(link->read(model::reg::train) | model::reg::skip_after_zq));
                const auto result = model::run_bringup(*link, 400000);
                if (!result.finished || model::training_failures(result.status) != 0)
                    return "seed " + std::to_string(seed) + ": the ZQ step failed with status " +
                           std::to_string(result.status);
                found.push_back({static_cast<double>(result.zq_code), static_cast<double>(result.zq_straight),
                                 static_cast<double>(result.zq_swapped), link->zq_comparator().offset_mv()});
            }
            std::printf("     seed %llu: code %g, passes %g and %g, offset %.3f mV on both\n",
                        static_cast<unsigned long long>(seed), found[1][0], found[1][1], found[1][2], found[1][3]);
            if (found[0] != found[1])
                return "seed " + std::to_string(seed) + ": the ZQ tables alone give code " + std::to_string(found[1][0]) +
                       ", the whole link " + std::to_string(found[0][0]);
            if (found[1][1] == found[1][2])
                return std::string("the straight and swapped passes agree, so no comparator offset was drawn");
        }
        model::Link alone(zq_tables, model::LinkOptions());
        for (const auto &[name, touch] : std::vector<std::pair<std::string, std::function<void()>>>{
                 {"tables", [&] { alone.tables(); }},
                 {"slicers", [&] { alone.slicers(); }},
                 {"channel", [&] { alone.channel(); }}}) {
            try {
                touch();
                return name + " of a link on the ZQ tables alone was reached";
            } catch (const std::logic_error &) {
            }
        }
        return std::string();
    });

    return check::summary();
}
