// Link model tests, analog side
#include "channel.hpp"
#include "check.hpp"
#include "des24.hpp"
#include "measure.hpp"
#include "slicer.hpp"
#include "strobe.hpp"
#include "tables.hpp"
#include "typed.hpp"
#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

namespace {

using check::differs;
using check::run;

// Round figures with a known answer (1000 mV low, 1800 mV high, edges 300 ps after the boundary)
std::map<std::string, double> figures()
{
    return {{"vdd_v", 1.8}, {"ui_ps", 1000}, {"t0_rise_ps", 500}, {"t0_fall_ps", 520},
            {"insertion_step_rise_ps", 430}, {"insertion_step_fall_ps", 470},
            {"noise_mv", 0}, {"jitter_ps", 0}, {"vref_settle_ns", 50}, {"pad_delay_ps", 250},
            {"zq_code", 28}, {"level_low_mv", 1000}, {"level_high_mv", 1800},
            {"channel_delay_ps", 300}, {"rise_tau_ps", 100}, {"fall_tau_ps", 150},
            {"xtalk_mv", 8}, {"xtalk_tau_ps", 80}, {"tap_ps", 50}, {"vref_low_pct", 54.5},
            {"vref_high_pct", 90.5}, {"trim_step_mv", 2}, {"slicer_offset_rise_mv", 3},
            {"slicer_offset_fall_mv", -4},
            {"zq_slope_mv", 4}, {"ron_ohm", 40}};
}

model::CornerTables known()
{
    return model::tables_from_figures(figures(), "known figures");
}

// First-order edge of the known figures, by formula
double rise_formula(double tau)
{
    const double t = tau - 300;
    return t <= 0 ? 1000 : 1000 + 800 * (1 - std::exp(-t / 100));
}

double fall_formula(double tau)
{
    const double t = tau - 300;
    return t <= 0 ? 1800 : 1800 - 800 * (1 - std::exp(-t / 150));
}

// Lanes 0 to 2, lanes 0 and 2 static low, and lane 1 as given from bit 0
void load(model::Channel &channel, const std::string &victim, const std::string &left = "",
          const std::string &right = "")
{
    for (long k = 0; k < 40; ++k) {
        channel.set_bit(0, k, k < static_cast<long>(left.size()) ? left[k] - '0' : (left.empty() ? 0 : left.back() - '0'));
        channel.set_bit(1, k, k < static_cast<long>(victim.size()) ? victim[k] - '0' : victim.back() - '0');
        channel.set_bit(2, k, k < static_cast<long>(right.size()) ? right[k] - '0' : (right.empty() ? 0 : right.back() - '0'));
    }
}

std::string temporary_folder(const std::string &name)
{
    const auto folder = std::filesystem::temp_directory_path() / ("test_model_analog_" + name);
    std::filesystem::remove_all(folder);
    return folder.string();
}

std::string expect_failure(const std::string &folder, const std::string &what)
{
    try {
        model::read_tables(folder);
    } catch (const measure::InputError &error) {
        std::printf("  %s: %s\n", what.c_str(), error.what());
        return "";
    }
    return what + " was read without an error";
}

// Replace the line of a named figure, or drop it when the replacement is empty
void edit_figure(const std::string &path, const std::string &name, const std::string &replacement)
{
    std::ifstream in(path);
    std::stringstream out;
    for (std::string line; std::getline(in, line);)
        if (line.rfind(name + " ", 0) != 0)
            out << line << "\n";
        else if (!replacement.empty())
            out << replacement << "\n";
    in.close();
    std::ofstream(path) << out.str();
}

void edit_line(const std::string &path, int line_number, const std::string &replacement)
{
    std::ifstream in(path);
    std::stringstream out;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number)
        if (number != line_number)
            out << line << "\n";
        else if (!replacement.empty())
            out << replacement << "\n";
    in.close();
    std::ofstream(path) << out.str();
}

}  // namespace

int main()
{
    const model::CornerTables tables = known();

    run("single rising step gives back its table", [&] {
        model::Channel channel(tables, 3, 0);
        channel.quiet_outer(true);
        load(channel, std::string(10, '0') + "1");
        for (double tau : {-500.0, 250.0, 310.0, 350.0, 400.0, 700.0, 3000.0, 7900.0}) {
            const auto problem = differs("rise", channel.sample(1, 10000 + tau), rise_formula(tau), 0.05);
            if (!problem.empty())
                return problem + " at " + std::to_string(tau) + " ps";
        }
        return std::string();
    });

    run("single falling step gives back its table", [&] {
        model::Channel channel(tables, 3, 0);
        channel.quiet_outer(true);
        load(channel, std::string(10, '1') + "0");
        for (double tau : {-500.0, 320.0, 400.0, 600.0, 5000.0}) {
            const auto problem = differs("fall", channel.sample(1, 10000 + tau), fall_formula(tau), 0.05);
            if (!problem.empty())
                return problem + " at " + std::to_string(tau) + " ps";
        }
        return std::string();
    });

    run("two opposite transitions one UI apart sum", [&] {
        model::Channel channel(tables, 3, 0);
        channel.quiet_outer(true);
        load(channel, std::string(10, '0') + "10");
        for (double tau : {350.0, 900.0, 1300.0, 1450.0, 2500.0}) {
            const double want = 1000 + (rise_formula(tau) - 1000) + (fall_formula(tau - 1000) - 1800);
            const auto problem = differs("pulse", channel.sample(1, 10000 + tau), want, 0.05);
            if (!problem.empty())
                return problem + " at " + std::to_string(tau) + " ps";
        }

        // a one-UI pulse peaks below the high level and returns to the low level
        const double peak = channel.sample(1, 11300);
        if (!(peak > 1700 && peak < 1800))
            return "pulse peak " + std::to_string(peak) + " mV";
        return differs("settled", channel.sample(1, 19000), 1000, 0.01);
    });

    run("crosstalk with a static victim settles to zero shift", [&] {
        model::Channel channel(tables, 3, 0);
        channel.quiet_outer(true);
        load(channel, "1", std::string(10, '0') + "1010110", std::string(10, '1') + "0101001");
        const double settled = channel.sample(1, 30000);
        const auto problem = differs("settled shift", settled - 1800, 0, 1e-6);
        if (!problem.empty())
            return problem;

        // one rising aggressor alone raises the victim by the pulse peak
        model::Channel single(tables, 3, 0);
        single.quiet_outer(true);
        load(single, "1", std::string(10, '0') + "1");
        return differs("peak", single.sample(1, 10000 + 300 + 80) - 1800, 8, 0.01);
    });

    run("crosstalk picks the victim-low table", [&] {
        auto low_figures = known();
        for (auto &value : low_figures.xtalk_low_rise.value)
            value *= 2;
        model::Channel channel(low_figures, 3, 0);
        channel.quiet_outer(true);
        load(channel, "0", std::string(10, '0') + "1");
        return differs("victim-low peak", channel.sample(1, 10380) - 1000, 16, 0.01);
    });

    run("bit at the sampling instant follows the crossing", [&] {
        model::Channel channel(tables, 3, 0);
        // the rise crosses its midpoint at 300 + 100 ln 2 ps and the fall at 300 + 150 ln 2 ps
        const double crossing = 300 + 125 * std::log(2.0);
        if (channel.bit_at(5000 + crossing + 1) != 5 || channel.bit_at(5000 + crossing - 1) != 4)
            return std::string("bit_at is off by one around the crossing");
        return std::string();
    });

    run("slicer threshold moves up with the trim code", [&] {
        model::Slicers slicers(tables, {0.0, 5.0}, 1);
        slicers.set_noise(false);
        const double vref = 1400;
        if (slicers.decide(0, vref + 5, vref, 32, false) != 1)
            return std::string("5 mV above vref does not decide 1 at code 32");
        if (slicers.decide(0, vref + 5, vref, 35, false) != 0)
            return std::string("code 35 (6 mV up) still decides 1 at 5 mV");
        if (slicers.decide(1, vref + 4, vref, 32, false) != 0)
            return std::string("a 5 mV offset does not hold 4 mV at 0");
        if (slicers.decide(1, vref + 4, vref, 31, false) != 1)
            return std::string("code 31 (3 mV of threshold) does not pass 4 mV");
        return differs("threshold", model::slicer_threshold(tables, 0, 5, 20), -19, 1e-9);
    });

    run("each slicer's threshold follows the trim table of its own edge", [&] {
        // the falling table is three times as steep, so code 35 lifts slicer 1 by 18 mV and slicer 0 by 6
        auto steep = known();
        for (int code = 0; code < model::six_bit_codes; ++code)
            steep.trim_fall.value[static_cast<std::size_t>(code)] = -4 + 6.0 * (code - model::trim_zero_code);
        const double rise = model::slicer_threshold(steep, 0, 0, 35);
        const double fall = model::slicer_threshold(steep, 1, 0, 35);
        const double odd_lane = model::slicer_threshold(steep, 7, 0, 35);
        std::printf("  code 35: rising %.1f mV, falling %.1f mV, slicer 7 %.1f mV\n", rise, fall, odd_lane);
        auto problem = differs("rising slicer", rise, 6, 1e-9);
        if (problem.empty())
            problem = differs("falling slicer", fall, 18, 1e-9);
        if (problem.empty())
            problem = differs("slicer 7, a falling one", odd_lane, 18, 1e-9);
        return problem;
    });

    run("cal ties the slicer to its own offset", [&] {
        model::Slicers slicers(tables, {-7.0}, 1);
        slicers.set_noise(false);
        if (slicers.decide(0, 0, 1400, 32, true) != 1)
            return std::string("a negative offset does not decide 1 under cal");
        if (slicers.decide(0, 0, 1400, 36, true) != 0)
            return std::string("code 36 (+8 mV) does not cancel -7 mV under cal");
        return std::string();
    });

    run("lane 0 carries the transistor offsets, others the drawn sigma", [&] {
        const auto offsets = model::slicer_offsets(tables, 8, 5);
        if (offsets[0] != 3 || offsets[1] != -4)
            return std::string("lane 0 does not carry trim_rise.txt and trim_fall.txt at code 32");
        double sum = 0;
        const auto many = model::slicer_offsets(tables, 2000, 5);
        for (std::size_t k = 2; k < many.size(); ++k)
            sum += many[k] * many[k];
        const double sigma = std::sqrt(sum / static_cast<double>(many.size() - 2));
        return differs("sigma", sigma, model::slicer_offset_sigma_mv, 0.5);
    });

    run("noise has the stated sigma", [&] {
        auto noisy = known();
        noisy.noise_mv = 4;
        model::Slicers slicers(noisy, {0.0}, 3);
        long ones = 0;
        const long count = 20000;
        for (long k = 0; k < count; ++k)
            ones += slicers.decide(0, 1404, 1400, 32, false);
        // P(N(0, 4) < 4) = 0.841
        return differs("share of ones", static_cast<double>(ones) / count, 0.841, 0.01);
    });

    run("ZQ comparator cancels its offset over the two passes", [&] {
        model::ZqComparator comparator(tables, 1);
        comparator.set_offset(6);
        // zq = 4 (28.5 - code), so straight raises while zq + 6 > 0 and swapped while zq >= 6
        if (comparator.decide(29, 0) != 1 || comparator.decide(30, 0) != 0)
            return std::string("straight pass does not step down between codes 29 and 30");
        if ((comparator.decide(27, 1) ^ 1) != 1 || (comparator.decide(28, 1) ^ 1) != 0)
            return std::string("swapped pass does not step down between codes 27 and 28");
        comparator.set_pin(model::ZqPin::open);
        if (comparator.decide(0, 0) != 0 || (comparator.decide(0, 1) ^ 1) != 0)
            return std::string("an open pin asks for a higher code");
        comparator.set_pin(model::ZqPin::shorted);
        if (comparator.decide(63, 0) != 1 || (comparator.decide(63, 1) ^ 1) != 1)
            return std::string("a shorted resistor asks for a lower code");
        return std::string();
    });

    run("reference settles a full step in vref_settle_ns", [&] {
        model::Reference reference(tables);
        reference.set_code(63, 0);
        reference.set_code(0, 1e6);
        const double half_code = (tables.vref.at(63) - tables.vref.at(0)) / 126;
        const double late = reference.at(1e6 + 50000 + 1) - tables.vref.at(0);
        const double early = reference.at(1e6 + 25000) - tables.vref.at(0);
        if (!(late < half_code && late > 0))
            return "after 50 ns the step is " + std::to_string(late) + " mV from its target";
        if (!(early > 4 * half_code))
            return "after 25 ns the step is already within " + std::to_string(early) + " mV";
        return differs("start", reference.at(1e6), tables.vref.at(63), 1e-6);
    });

    run("strobe edges from t0 and the delay table", [&] {
        model::Strobe strobe(tables, 1);
        strobe.set_jitter(false);
        strobe.set_code(17);
        auto problem = differs("rise", strobe.instant(3, model::Edge::rise), 6000 + 500 + 50 * 17 / 8.0, 1e-9);
        if (!problem.empty())
            return problem;
        return differs("fall", strobe.instant(3, model::Edge::fall), 7000 + 520 + 50 * 17 / 8.0, 1e-9);
    });

    run("insertion step adds the figure of its own edge", [&] {
        model::Strobe strobe(tables, 1);
        strobe.set_jitter(false);
        strobe.set_code(model::insertion_step_bit | 17);
        auto problem = differs("rise", strobe.nominal(3, model::Edge::rise), 6000 + 500 + 50 * 17 / 8.0 + 430, 1e-9);
        if (problem.empty())
            problem = differs("fall", strobe.nominal(3, model::Edge::fall), 7000 + 520 + 50 * 17 / 8.0 + 470, 1e-9);
        if (problem.empty())
            problem = differs("rise without the step", strobe.nominal(3, model::Edge::rise, 17), 6000 + 500 + 50 * 17 / 8.0, 1e-9);
        if (problem.empty())
            problem = differs("last code with the step", model::strobe_delay_ps(tables, model::Edge::fall, 511),
                              50 * 255 / 8.0 + 470, 1e-9);
        if (!problem.empty())
            return problem;
        try {
            strobe.set_code(model::delay_values);
        } catch (const measure::InputError &error) {
            std::printf("  %s\n", error.what());
            return std::string();
        }
        return std::string("delay 512 was taken");
    });

    run("des24 puts the rising slicer's bits in q0 and q2, earliest first", [&] {
        model::Des24 des(1);
        des.set_reset(true);
        des.set_reset(false);
        // decisions R0 F0 R1 F1 ... carry the serial bits 0..19 = 0b1100 1010 0111 0001 ...
        const int serial[] = {1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0};
        std::string words;
        for (int m = 0; m < 10; ++m) {
            if (des.clock_rise())
                words += std::to_string(des.word(0)) + " ";
            des.set_rise_decision(0, serial[2 * m]);
            des.clock_fall();
            des.set_fall_decision(0, serial[2 * m + 1]);
        }
        // the first launch carries the zeros of reset, the next one bits 0..3
        const std::string want = "0 1 7 10 12 ";
        if (words != want)
            return "words " + words + ", expected " + want;
        return std::string();
    });

    run("des24 reset holds the words at zero", [&] {
        model::Des24 des(1);
        des.set_reset(true);
        for (int m = 0; m < 6; ++m) {
            des.set_rise_decision(0, 1);
            if (des.clock_rise())
                return std::string("a word launched in reset");
            des.clock_fall();
            des.set_fall_decision(0, 1);
        }
        return des.word(0) == 0 && des.rclk() == 0 ? std::string() : std::string("reset left state");
    });

    run("tables write and read back", [&] {
        const auto folder = temporary_folder("good");
        model::write_tables(tables, folder);
        const auto back = model::read_tables(folder);
        auto problem = differs("t0_fall", back.t0_fall_ps, 520, 1e-9);
        if (problem.empty())
            problem = differs("step_rise", back.insertion_step_rise_ps, 430, 1e-9);
        if (problem.empty())
            problem = differs("step_fall", back.insertion_step_fall_ps, 470, 1e-9);
        if (problem.empty())
            problem = differs("step", back.step_rise.at(400), tables.step_rise.at(400), 1e-4);
        if (problem.empty())
            problem = differs("delay", back.delay_fall.at(255), tables.delay_fall.at(255), 1e-9);
        std::filesystem::remove_all(folder);
        return problem;
    });

    run("missing, short or garbled tables fail", [&] {
        const auto folder = temporary_folder("bad");
        std::string problem;
        const auto reset = [&] {
            std::filesystem::remove_all(folder);
            model::write_tables(tables, folder);
        };
        reset();
        std::filesystem::remove(folder + "/xtalk_high_fall.txt");
        problem += expect_failure(folder, "missing crosstalk table");
        reset();
        edit_line(folder + "/delay_rise.txt", 257, "");
        problem += expect_failure(folder, "255-row delay table");
        reset();
        edit_line(folder + "/vref.txt", 10, "8 12x3.4");
        problem += expect_failure(folder, "garbled reference row");
        reset();
        edit_line(folder + "/corner.txt", 4, "");
        problem += expect_failure(folder, "corner.txt without t0_rise_ps");
        reset();
        edit_figure(folder + "/corner.txt", "insertion_step_rise_ps", "");
        problem += expect_failure(folder, "corner.txt without insertion_step_rise_ps");
        reset();
        edit_figure(folder + "/corner.txt", "insertion_step_fall_ps", "");
        problem += expect_failure(folder, "corner.txt without insertion_step_fall_ps");
        reset();
        edit_figure(folder + "/corner.txt", "insertion_step_fall_ps", "insertion_step_fall_ps 470ps");
        problem += expect_failure(folder, "garbled insertion_step_fall_ps");
        reset();
        edit_figure(folder + "/corner.txt", "insertion_step_rise_ps", "insertion_step_rise_ps 0");
        problem += expect_failure(folder, "zero insertion_step_rise_ps");
        reset();
        for (int line = 0; line < 6; ++line)
            edit_line(folder + "/step_rise.txt", 3000, "");
        problem += expect_failure(folder, "step with a 7 ps gap");
        reset();
        edit_line(folder + "/trim_rise.txt", 5, "4 1.0 2.0");
        problem += expect_failure(folder, "rising trim row with three columns");
        reset();
        std::filesystem::remove(folder + "/trim_fall.txt");
        problem += expect_failure(folder, "missing falling trim table");
        std::filesystem::remove_all(folder);
        problem += expect_failure(folder, "missing folder");
        return problem;
    });

    run("the ZQ step reads the supply and the ZQ and pull-down tables alone", [&] {
        const auto folder = temporary_folder("zq");
        model::write_tables(tables, folder);
        for (const char *name : {"step_rise.txt", "step_fall.txt", "delay_rise.txt", "delay_fall.txt", "vref.txt",
                                 "trim_rise.txt", "trim_fall.txt"})
            std::filesystem::remove(folder + "/" + name);
        for (const char *figure : {"t0_rise_ps", "ui_ps"})
            edit_figure(folder + "/corner.txt", figure, "");
        const auto read = model::read_zq_tables(folder);
        auto problem = differs("zq at code 10", read.zq.at(10), tables.zq.at(10), 1e-6);
        if (problem.empty())
            problem = differs("ron at code 50", read.ron.at(50), tables.ron.at(50), 1e-6);
        if (problem.empty())
            problem = differs("vdd", read.vdd_v, 1.8, 1e-12);
        std::filesystem::remove_all(folder);
        return problem;
    });

    run("the ZQ step fails on a missing or garbled table", [&] {
        const auto folder = temporary_folder("zq_bad");
        const auto refused = [&](const std::string &what) {
            try {
                model::read_zq_tables(folder);
            } catch (const measure::InputError &error) {
                std::printf("  %s: %s\n", what.c_str(), error.what());
                return std::string();
            }
            return what + " was read without an error";
        };
        std::string problem;
        model::write_tables(tables, folder);
        std::filesystem::remove(folder + "/zq.txt");
        problem += refused("missing zq.txt");
        model::write_tables(tables, folder);
        edit_line(folder + "/zq.txt", 12, "10 4.5mv");
        problem += refused("garbled zq row");
        model::write_tables(tables, folder);
        edit_line(folder + "/zq.txt", 65, "");
        problem += refused("63-row zq table");
        model::write_tables(tables, folder);
        std::filesystem::remove(folder + "/ron.txt");
        problem += refused("missing ron.txt");
        model::write_tables(tables, folder);
        edit_figure(folder + "/corner.txt", "vdd_v", "");
        problem += refused("corner.txt without vdd_v");
        std::filesystem::remove_all(folder);
        problem += refused("missing folder");
        return problem;
    });

    run("typed figures: missing, garbled or repeated figures fail", [&] {
        std::string problem;
        for (const char *name : {"figures_missing.txt", "figures_garbled.txt", "figures_twice.txt", "no_such_file.txt"}) {
            const std::string path = std::string("tests/cases/model/") + name;
            try {
                model::read_typed_figures(path);
                problem += std::string(name) + " was read without an error; ";
            } catch (const measure::InputError &error) {
                std::printf("  %s\n", error.what());
            }
        }
        return problem;
    });

    run("typed figures without an insertion step fail", [&] {
        std::string problem;
        for (const char *name : {"insertion_step_rise_ps", "insertion_step_fall_ps"}) {
            auto partial = figures();
            partial.erase(name);
            try {
                model::tables_from_figures(partial, std::string("figures without ") + name);
                problem += std::string("figures without ") + name + " were read without an error; ";
            } catch (const measure::InputError &error) {
                std::printf("  %s\n", error.what());
            }
        }
        return problem;
    });

    run("typed figures of every corner build tables", [&] {
        for (const char *corner : {"tt", "ss", "ff"}) {
            const auto built = model::read_typed_figures(std::string("tests/cases/logic/") + corner + ".txt");
            if (!(built.level_high_mv() - built.level_low_mv() > 500))
                return std::string(corner) + ": swing under 500 mV";
        }
        return std::string();
    });

    run("wave writes the lane deck's format with the step response", [&] {
        const auto folder = temporary_folder("wave");
        std::filesystem::create_directories(folder);
        const auto victim = measure::read_bits("tests/cases/model/wave_victim.txt");
        const auto quiet = measure::read_bits("tests/cases/model/wave_quiet.txt");
        const std::string path = folder + "/wave.txt";
        const long points = model::write_wave(tables, victim, quiet, quiet, 5, path);
        if (points != 40 * 200 + 1)
            return "wrote " + std::to_string(points) + " points";
        const auto table = measure::read_table(path);
        const auto wave = measure::waveform(table, table.column("v(rx_dq)"));
        std::filesystem::remove_all(folder);

        // the victim rises at bit 10 and falls at bit 20, times in s and levels in V
        auto problem = differs("rise", wave.at(10e-9 + 400e-12), rise_formula(400) * 1e-3, 1e-6);
        if (problem.empty())
            problem = differs("fall", wave.at(20e-9 + 500e-12), (fall_formula(500) + rise_formula(10500) - 1800) * 1e-3, 1e-6);
        return problem;
    });

    run("wave refuses a garbled bit stream", [&] {
        try {
            measure::read_bits("tests/cases/model/wave_garbled.txt");
        } catch (const measure::InputError &error) {
            std::printf("  %s\n", error.what());
            return std::string();
        }
        return std::string("a garbled bit stream was read");
    });

    return check::summary();
}
