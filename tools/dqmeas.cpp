// Lane measurement tool
#include "measure.hpp"
#include "options.hpp"
#include "prbs31.hpp"

#include <cstdio>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage:\n"
    "  dqmeas prbs --start S [--lane K] --bits N\n"
    "  dqmeas compare --sent FILE --received FILE [--settle S] [--max-latency L]\n"
    "  dqmeas deser --wave FILE --vdd V [--after T]\n"
    "  dqmeas eye --wave FILE --bits FILE --ui U --t0 T0 --from A --to B [--strobe TS] [--column NAME]\n"
    "  dqmeas margin --wave FILE --bits FILE --ui U --t0 T0 --from A --to B --clock NAME --vdd V\n"
    "                --aperture TA --threshold-mv X [--data NAME] [--reference NAME]\n"
    "  dqmeas pick-delay --table FILE --t0 T0PS --ui-ps U [--margin-codes M]\n"
    "  dqmeas pick-vref --table FILE --target-mv V\n"
    "  dqmeas overlap --wave FILE --after T --window W [--pad NAME] [--up NAME] [--down NAME]\n"
    "                 [--supply NAME]\n"
    "  dqmeas energy --wave FILE --bits FILE --ui U --t0 T0 --from A --to B --vdd V [--column NAME]\n"
    "Times of deser, eye, margin, overlap and energy are in the units of the waveform's time column (seconds).\n";

void print_bits(const measure::Bits &bits)
{
    std::string line(bits.size(), '0');
    for (std::size_t i = 0; i < bits.size(); ++i)
        line[i] = bits[i] ? '1' : '0';
    std::cout << line << '\n';
}

int run_prbs(const measure::Options &options)
{
    const long start = options.integer("start");
    const long lane = options.integer_or("lane", 0);
    const long count = options.integer("bits");
    if (start < 0 || lane < 0 || lane > 1L << 31 || count < 1 || count > 100000000)
        throw measure::InputError("prbs needs start >= 0, 0 <= lane <= 2^31 and 1 to 10^8 bits");

    const std::uint64_t index =
        prbs::lane_index(static_cast<std::uint64_t>(start), static_cast<std::uint64_t>(lane));
    std::cerr << "dqmeas prbs: " << count << " bits from m(" << start << " + " << lane
              << "*2^27)\n";
    print_bits(prbs::sequence(index, static_cast<std::size_t>(count)));
    return 0;
}

int run_compare(const measure::Options &options)
{
    const auto sent = measure::read_bits(options.text("sent"));
    const auto received = measure::read_bits(options.text("received"));
    const long settle = options.integer_or("settle", measure::default_settle);
    const long max_latency = options.integer_or("max-latency", measure::default_max_latency);
    std::cerr << "dqmeas compare: " << sent.size() << " sent, " << received.size()
              << " received, latency search +-" << max_latency << "\n";

    const auto result = measure::compare(sent, received, settle, max_latency);
    std::printf("errors = %ld\n", result.errors);
    std::printf("bits = %ld\n", result.bits);
    std::printf("latency_bits = %ld\n", result.latency_bits);
    std::printf("ones_sent = %ld\n", result.ones_sent);
    std::printf("ones_received = %ld\n", result.ones_received);
    return 0;
}

int run_deser(const measure::Options &options)
{
    const auto table = measure::read_table(options.text("wave"));
    const double vdd = options.number("vdd");
    const double after = options.number_or("after", -std::numeric_limits<double>::infinity());
    std::cerr << "dqmeas deser: " << table.rows() << " rows\n";

    const auto result = measure::deserialise(table, vdd, after);
    print_bits(result.stream);
    std::cerr << "words = " << result.words << "\n";
    return 0;
}

// The waveform's one data column, or the one that --column names
measure::Waveform chosen_wave(const measure::Options &options, const std::string &what)
{
    const auto table = measure::read_table(options.text("wave"));
    std::size_t column = 1;
    if (options.has("column")) {
        if (table.names.empty())
            throw measure::InputError("--column needs a header line of names in the waveform");
        column = table.column(options.text("column"));
    } else if (table.columns.size() != 2) {
        throw measure::InputError("the waveform has " + std::to_string(table.columns.size()) +
                                  " columns, so name " + what + " with --column");
    }
    return measure::waveform(table, column);
}

// The bit window that eye, margin and energy share
void read_bit_window(const measure::Options &options, measure::BitWindow &window)
{
    window.ui = options.number("ui");
    window.t0 = options.number("t0");
    window.from = options.integer("from");
    window.to = options.integer("to");
}

int run_eye(const measure::Options &options)
{
    const auto wave = chosen_wave(options, "one");
    const auto bits = measure::read_bits(options.text("bits"));

    measure::EyeSettings settings;
    read_bit_window(options, settings);
    if (options.has("strobe"))
        settings.strobe = options.number("strobe");
    std::cerr << "dqmeas eye: " << wave.time.size() << " points, bits " << settings.from
              << " to " << settings.to << "\n";

    const auto result = measure::eye(wave, bits, settings);
    if (result.truncated)
        std::cerr << "dqmeas eye: the open span reaches the end of the phase range\n";
    std::printf("eye_height_mv = %.2f\n", result.height * 1e3);
    std::printf("eye_width_ui = %.4f\n", result.width_ui);
    std::printf("eye_threshold_mv = %.2f\n", result.threshold * 1e3);
    std::printf("eye_centre_ps = %.2f\n", result.centre * 1e12);
    std::printf("eye_bits = %ld\n", result.bits);
    if (result.sample_offset)
        std::printf("sample_offset_ps = %.2f\n", *result.sample_offset * 1e12);
    return 0;
}

// read a waveform whose columns are found by name
measure::Table named_table(const measure::Options &options, const std::string &command)
{
    auto table = measure::read_table(options.text("wave"));
    if (table.names.empty())
        throw measure::InputError(command + " needs a header line of names in the waveform");
    return table;
}

measure::Waveform named_column(const measure::Table &table, const measure::Options &options,
                               const std::string &key, const std::string &fallback)
{
    return measure::waveform(table, table.column(options.text_or(key, fallback)));
}

int run_margin(const measure::Options &options)
{
    const auto table = named_table(options, "margin");
    const auto data = named_column(table, options, "data", "v(rx_dq)");
    const auto reference = named_column(table, options, "reference", "v(vref)");
    const auto clock = measure::waveform(table, table.column(options.text("clock")));
    const auto bits = measure::read_bits(options.text("bits"));
    const double vdd = options.number("vdd");
    if (!(vdd > 0))
        throw measure::InputError("--vdd must be positive");

    // centre the decisions on the eye of the same window
    measure::EyeSettings window;
    read_bit_window(options, window);
    const auto shape = measure::eye(data, bits, window);

    measure::MarginSettings settings;
    read_bit_window(options, settings);
    settings.centre = shape.centre;
    settings.threshold = options.number("threshold-mv") * 1e-3;
    settings.aperture = options.number("aperture");
    const auto edges = measure::rising_crossings(clock, vdd / 2);
    std::cerr << "dqmeas margin: " << edges.size() << " rising edges of " << options.text("clock")
              << ", bits " << settings.from << " to " << settings.to << "\n";

    const auto result = measure::margin(data, reference, edges, bits, settings);
    std::printf("margin_mv = %.2f\n", result.margin * 1e3);
    std::printf("sample_offset_ps = %.2f\n", result.sample_offset * 1e12);
    std::printf("decisions = %ld\n", result.decisions);
    std::printf("wrong_decisions = %ld\n", result.wrong);
    std::printf("worst_bit = %ld\n", result.worst_bit);
    std::printf("eye_centre_ps = %.2f\n", shape.centre * 1e12);
    return 0;
}

int run_pick_delay(const measure::Options &options)
{
    const auto rows = measure::code_rows(measure::read_table(options.text("table")));
    const double t0 = options.number("t0");
    const double ui = options.number("ui-ps");
    const long margin = options.integer_or("margin-codes", measure::default_margin_codes);
    std::cerr << "dqmeas pick-delay: " << rows.size() << " codes\n";

    const auto pick = measure::pick_delay(rows, t0, ui, margin);
    if (!pick.margin_applied)
        std::cerr << "dqmeas pick-delay: table too short for the margin, every code considered\n";
    std::printf("delay_code = %ld\n", pick.code);
    std::printf("delay_phase_ps = %.2f\n", pick.phase_ps);
    return 0;
}

int run_pick_vref(const measure::Options &options)
{
    const auto rows = measure::code_rows(measure::read_table(options.text("table")));
    const double target = options.number("target-mv");
    std::cerr << "dqmeas pick-vref: " << rows.size() << " codes\n";

    const auto pick = measure::pick_vref(rows, target);
    std::printf("vref_code = %ld\n", pick.code);
    std::printf("vref_mv = %.2f\n", pick.mv);
    return 0;
}

int run_overlap(const measure::Options &options)
{
    const auto table = named_table(options, "overlap");
    const auto pad = named_column(table, options, "pad", "pad");
    const auto pullup = named_column(table, options, "up", "pullup");
    const auto pulldown = named_column(table, options, "down", "pulldown");
    const double after = options.number("after");
    const double window = options.number("window");
    std::cerr << "dqmeas overlap: " << pad.time.size() << " points from " << after << " s, "
              << window << " s around each rising edge\n";

    const auto result = measure::overlap(pad, pullup, pulldown, after, window);
    std::printf("overlap_pc = %.4f\n", result.charge * 1e12);
    std::printf("overlap_peak_ma = %.3f\n", result.peak * 1e3);
    std::printf("overlap_edge_ns = %.3f\n", result.edge_time * 1e9);
    std::printf("overlap_edges = %ld\n", result.edges);

    // pre-driver charge and peak from its own supply column
    if (options.has("supply")) {
        const auto supply = named_column(table, options, "supply", "predriver");
        const auto drive = measure::predriver(pad, supply, after);
        std::cerr << "dqmeas overlap: pre-driver supply over " << drive.transitions << " pad transitions\n";
        std::printf("predriver_charge_pc = %.4f\n", drive.charge * 1e12);
        std::printf("predriver_peak_ma = %.3f\n", drive.peak * 1e3);
        std::printf("predriver_peak_ns = %.3f\n", drive.peak_time * 1e9);
        std::printf("predriver_transitions = %ld\n", drive.transitions);
    }
    return 0;
}

int run_energy(const measure::Options &options)
{
    const auto current = chosen_wave(options, "the supply current");
    const auto bits = measure::read_bits(options.text("bits"));

    measure::EnergySettings settings;
    read_bit_window(options, settings);
    settings.vdd = options.number("vdd");
    std::cerr << "dqmeas energy: " << current.time.size() << " points, slots of bits " << settings.from
              << " to " << settings.to << " from " << settings.t0 << " s\n";

    const auto result = measure::slot_energy(current, bits, settings);
    std::printf("energy_pj_per_bit = %.4f\n", result.energy * 1e12);
    std::printf("energy_zero_density = %.4f\n", result.zero_density);
    std::printf("energy_zero_pc = %.4f\n", result.zero_charge * 1e12);
    std::printf("energy_one_pc = %.4f\n", result.one_charge * 1e12);
    std::printf("energy_bits = %ld\n", result.zeros + result.ones);
    return 0;
}

}  // namespace

int main(int argc, char **argv)
{
    return measure::run_command(
        argc, argv, "dqmeas", usage,
        {{"prbs", {"start", "lane", "bits"}, run_prbs},
         {"compare", {"sent", "received", "settle", "max-latency"}, run_compare},
         {"deser", {"wave", "vdd", "after"}, run_deser},
         {"eye", {"wave", "bits", "ui", "t0", "from", "to", "strobe", "column"}, run_eye},
         {"margin",
          {"wave", "bits", "ui", "t0", "from", "to", "clock", "vdd", "aperture", "threshold-mv", "data", "reference"},
          run_margin},
         {"pick-delay", {"table", "t0", "ui-ps", "margin-codes"}, run_pick_delay},
         {"pick-vref", {"table", "target-mv"}, run_pick_vref},
         {"overlap", {"wave", "after", "window", "pad", "up", "down", "supply"}, run_overlap},
         {"energy", {"wave", "bits", "ui", "t0", "from", "to", "vdd", "column"}, run_energy}},
        2);
}
