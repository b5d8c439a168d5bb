// Lane measurement tests
#include "check.hpp"
#include "measure.hpp"
#include "options.hpp"
#include "prbs31.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace {

using check::run;

std::string cases = "tests/cases/measure";

// Expect an input error from the body
std::string refused(const std::function<void()> &body)
{
    try {
        body();
    } catch (const measure::InputError &error) {
        std::printf("     refused: %s\n", error.what());
        return "";
    }
    return "accepted";
}

std::string near(const std::string &name, double got, double expected, double tolerance)
{
    if (std::fabs(got - expected) <= tolerance)
        return "";
    char text[160];
    std::snprintf(text, sizeof text, "%s = %.4f, expected %.4f +- %.4f", name.c_str(), got,
                  expected, tolerance);
    return text;
}

std::string exact(const std::string &name, long got, long expected)
{
    if (got == expected)
        return "";
    return name + " = " + std::to_string(got) + ", expected " + std::to_string(expected);
}

std::string first_problem(const std::vector<std::string> &problems)
{
    for (const auto &problem : problems)
        if (!problem.empty())
            return problem;
    return "";
}

// Synthetic trapezoid NRZ

struct Trapezoid {
    double base = 1.2;
    double amplitude = 0.6;
    double edge = 100e-12;
    double ui = 1e-9;
    double t0 = 2e-9;
    double delay = 237e-12;
    double jitter = 0;
    double step = 1e-12;
    double rise_edge = 0;  // rising ramps take this when set
    std::map<long, double> offsets;  // extra volts on single bits
};

measure::Waveform trapezoid(const measure::Bits &bits, const Trapezoid &shape)
{
    std::vector<double> levels(bits.size());
    for (std::size_t n = 0; n < bits.size(); ++n)
        levels[n] = shape.base + shape.amplitude * bits[n];
    for (const auto &offset : shape.offsets)
        levels[static_cast<std::size_t>(offset.first)] += offset.second;

    // list every transition with alternate edges early and late
    struct Transition {
        double start;
        double from;
        double to;
        double edge;
    };
    std::vector<Transition> transitions;
    for (std::size_t n = 1; n < bits.size(); ++n) {
        if (levels[n] == levels[n - 1])
            continue;
        const double shift = (transitions.size() % 2 == 0) ? shape.jitter : -shape.jitter;
        const double edge = (levels[n] > levels[n - 1] && shape.rise_edge > 0) ? shape.rise_edge : shape.edge;
        transitions.push_back({shape.t0 + n * shape.ui + shape.delay + shift, levels[n - 1], levels[n], edge});
    }

    // sample the ramps on a fixed step
    measure::Waveform wave;
    const double stop = shape.t0 + bits.size() * shape.ui;
    const long points = std::lround(stop / shape.step) + 1;
    std::size_t next = 0;
    double level = levels[0];
    for (long i = 0; i < points; ++i) {
        const double t = i * shape.step;
        while (next < transitions.size() && transitions[next].start + transitions[next].edge <= t)
            level = transitions[next++].to;
        double v = level;
        if (next < transitions.size() && transitions[next].start < t) {
            const auto &ramp = transitions[next];
            v = ramp.from + (ramp.to - ramp.from) * (t - ramp.start) / ramp.edge;
        }
        wave.time.push_back(t);
        wave.value.push_back(v);
    }
    return wave;
}

const measure::Bits &pattern()
{
    static const measure::Bits bits = prbs::sequence(prbs::pin_start, 200);
    return bits;
}

measure::EyeSettings window(const Trapezoid &shape)
{
    measure::EyeSettings settings;
    settings.ui = shape.ui;
    settings.t0 = shape.t0;
    settings.from = 8;
    settings.to = 190;
    return settings;
}

void show(const measure::EyeResult &result)
{
    std::printf("     height %.2f mV, width %.4f UI, threshold %.2f mV, centre %.2f ps, %ld bits\n",
                result.height * 1e3, result.width_ui, result.threshold * 1e3, result.centre * 1e12,
                result.bits);
}

long first_bit_in(long from, long to, int value, bool from_end)
{
    const auto &bits = pattern();
    if (from_end) {
        for (long n = to - 1; n >= from; --n)
            if (bits[n] == value)
                return n;
    } else {
        for (long n = from; n < to; ++n)
            if (bits[n] == value)
                return n;
    }
    return -1;
}

// Clock and reference for the margin

measure::Waveform square_clock(double first_rise, double high, double period, double stop)
{
    const double edge = 20e-12;
    measure::Waveform wave;
    wave.time.push_back(0);
    wave.value.push_back(0);
    for (double rise = first_rise; rise + high + edge < stop; rise += period) {
        for (const auto &point : {std::make_pair(rise - edge / 2, 0.0), std::make_pair(rise + edge / 2, 1.8),
                                  std::make_pair(rise + high - edge / 2, 1.8),
                                  std::make_pair(rise + high + edge / 2, 0.0)}) {
            wave.time.push_back(point.first);
            wave.value.push_back(point.second);
        }
    }
    wave.time.push_back(stop);
    wave.value.push_back(0);
    return wave;
}

measure::Waveform flat(double level, double stop)
{
    return measure::Waveform{{0, stop}, {level, level}};
}

long even_bit_in(long from, long to, int value, bool from_end)
{
    const auto &bits = pattern();
    for (long k = 0; k < to - from; ++k) {
        const long n = from_end ? to - 1 - k : from + k;
        if (n % 2 == 0 && bits[n] == value)
            return n;
    }
    return -1;
}

std::string show_margin(const measure::MarginResult &result)
{
    std::printf("     margin %.2f mV at bit %ld, offset %.2f ps, %ld decisions (%ld ones), %ld wrong\n",
                result.margin * 1e3, result.worst_bit, result.sample_offset * 1e12, result.decisions,
                result.ones, result.wrong);
    return "";
}

// Periodic streams for the latency search

measure::Bits periodic(long period, long length, long shift)
{
    const auto base = prbs::sequence(prbs::pin_start, static_cast<std::size_t>(period));
    measure::Bits bits(static_cast<std::size_t>(length));
    for (long i = 0; i < length; ++i)
        bits[i] = base[static_cast<std::size_t>(((i + shift) % period + period) % period)];
    return bits;
}

void flip(measure::Bits &bits, const std::vector<long> &positions)
{
    for (auto position : positions)
        bits[static_cast<std::size_t>(position)] ^= 1;
}

std::string show_compare(const measure::CompareResult &result)
{
    std::printf("     errors %ld, bits %ld, latency %ld, ones sent %ld, received %ld\n",
                result.errors, result.bits, result.latency_bits, result.ones_sent,
                result.ones_received);
    return "";
}

// Code tables

std::vector<measure::CodeRow> delay_table()
{
    std::vector<measure::CodeRow> rows;
    for (long code = 0; code < 256; ++code)
        rows.push_back({code, 4.7 * code});
    return rows;
}

std::vector<measure::CodeRow> ladder(bool descending)
{
    std::vector<measure::CodeRow> rows;
    for (long code = 0; code < 64; ++code) {
        const long step = descending ? 63 - code : code;
        rows.push_back({code, 1.8 * (0.545 + 0.00571 * step)});
    }
    return rows;
}

// Piecewise-linear driver waveforms on a 1 ps step

using Corners = std::vector<std::pair<double, double>>;

measure::Waveform piecewise(const Corners &corners, double stop)
{
    measure::Waveform wave;
    const long points = std::lround(stop / 1e-12) + 1;
    std::size_t next = 1;
    for (long i = 0; i < points; ++i) {
        const double t = i * 1e-12;
        while (next + 1 < corners.size() && corners[next].first <= t)
            ++next;
        const auto &a = corners[next - 1];
        const auto &b = corners[next];
        const double fraction = std::clamp((t - a.first) / (b.first - a.first), 0.0, 1.0);
        wave.time.push_back(t);
        wave.value.push_back(a.second + (b.second - a.second) * fraction);
    }
    return wave;
}

// A rising pad edge at each time, the pull-down falling from 14 mA across it while the
// pull-up rises to its own peak, so the overlap is 0.7 pC at a 14 mA peak and 0.4667 pC
// at 7 mA. Each falling edge carries a larger overlap of 0.8235 pC, which the measure
// must leave out.
struct Driver {
    measure::Waveform pad;
    measure::Waveform pullup;
    measure::Waveform pulldown;
};

Driver driver(const std::vector<std::pair<double, double>> &rises, double stop)
{
    Corners pad{{0, 0.9}};
    Corners up{{0, 0}};
    Corners down{{0, 14e-3}};
    for (const auto &rise : rises) {
        const double t = rise.first;
        const double peak = rise.second;
        pad.insert(pad.end(), {{t - 50e-12, 0.9}, {t + 50e-12, 1.8}, {t + 1.95e-9, 1.8}, {t + 2.05e-9, 0.9}});
        up.insert(up.end(), {{t - 100e-12, 0}, {t + 100e-12, peak}, {t + 300e-12, 0},
                             {t + 1.8e-9, 0}, {t + 1.9e-9, 20e-3}, {t + 2.1e-9, 0}});
        down.insert(down.end(), {{t - 100e-12, 14e-3}, {t + 100e-12, 0}, {t + 1.9e-9, 0}, {t + 2.1e-9, 14e-3}});
    }
    pad.push_back({stop, 0.9});
    up.push_back({stop, 0});
    down.push_back({stop, 14e-3});
    return {piecewise(pad, stop), piecewise(up, stop), piecewise(down, stop)};
}

// A pad toggling every 1 ns from 1 ns, with a triangle of pre-driver current at each
// transition, 200 ps wide: a rising one carries 1 pC at a 10 mA peak, a falling one 0.5 pC
// at 5 mA, so a period draws 1.5 pC. One transition may be given a larger peak instead.
struct Predriver {
    measure::Waveform pad;
    measure::Waveform supply;
};

Predriver predriver_wave(long transitions, long tall = -1, double tall_peak = 20e-3)
{
    Corners pad{{0, 0.9}};
    Corners supply{{0, 0}};
    for (long n = 0; n < transitions; ++n) {
        const double t = 1e-9 + static_cast<double>(n) * 1e-9;
        const bool rising = n % 2 == 0;
        const double peak = n == tall ? tall_peak : (rising ? 10e-3 : 5e-3);
        pad.insert(pad.end(), {{t - 50e-12, rising ? 0.9 : 1.8}, {t + 50e-12, rising ? 1.8 : 0.9}});
        supply.insert(supply.end(), {{t - 100e-12, 0}, {t, peak}, {t + 100e-12, 0}});
    }
    const double stop = 1e-9 + static_cast<double>(transitions) * 1e-9;
    pad.push_back({stop, pad.back().second});
    supply.push_back({stop, 0});
    return {piecewise(pad, stop), piecewise(supply, stop)};
}

// Supply current of a POD lane, 14 mA in a zero's slot and 2 mA in a one's, delivered by
// the source and so negative, with each slot starting at t0 + n UI and 1 ps transitions
constexpr double zero_current = 14e-3;
constexpr double one_current = 2e-3;
constexpr double slot_t0 = 4.63e-9;

measure::Waveform supply(const measure::Bits &bits)
{
    Corners corners{{0, -(bits[0] ? one_current : zero_current)}};
    for (std::size_t n = 1; n < bits.size(); ++n) {
        const double boundary = slot_t0 + static_cast<double>(n) * 1e-9;
        corners.push_back({boundary, -(bits[n - 1] ? one_current : zero_current)});
        corners.push_back({boundary + 1e-12, -(bits[n] ? one_current : zero_current)});
    }
    const double stop = slot_t0 + static_cast<double>(bits.size()) * 1e-9;
    corners.push_back({stop, corners.back().second});
    return piecewise(corners, stop);
}

measure::Bits repeated(const std::string &period, std::size_t count)
{
    measure::Bits bits;
    for (std::size_t n = 0; n < count; ++n)
        bits.push_back(static_cast<std::uint8_t>(period[n % period.size()] - '0'));
    return bits;
}

measure::EnergySettings energy_window()
{
    measure::EnergySettings settings;
    settings.ui = 1e-9;
    settings.t0 = slot_t0;
    settings.from = 8;
    settings.to = 48;
    settings.vdd = 1.8;
    return settings;
}

measure::Waveform negated(measure::Waveform wave)
{
    for (auto &value : wave.value)
        value = -value;
    return wave;
}

}  // namespace

int main(int argc, char **argv)
{
    if (argc > 1)
        cases = argv[1];
    const Trapezoid clean;
    const double clean_centre = (clean.delay + clean.edge / 2 + clean.ui / 2) * 1e12;

    // Eye on a trapezoid NRZ
    run("eye: clean trapezoid gives the amplitude, one UI and the centre", [&] {
        const auto result = measure::eye(trapezoid(pattern(), clean), pattern(), window(clean));
        show(result);
        return first_problem({near("height mV", result.height * 1e3, 600, 1),
                              near("width UI", result.width_ui, 1.0, 0.01),
                              near("threshold mV", result.threshold * 1e3, 1500, 1),
                              near("centre ps", result.centre * 1e12, clean_centre, 5),
                              exact("bits", result.bits, 182)});
    });

    run("eye: centre follows the channel delay, zero and beyond one UI", [&] {
        for (double delay : {0.0, 1737e-12}) {
            Trapezoid shape;
            shape.delay = delay;
            const auto result = measure::eye(trapezoid(pattern(), shape), pattern(), window(shape));
            show(result);
            const double expected = (delay + shape.edge / 2 + shape.ui / 2) * 1e12;
            if (auto problem = near("centre ps", result.centre * 1e12, expected, 5); !problem.empty())
                return problem;
        }
        return std::string();
    });

    run("eye: edges alternately 50 ps early and late narrow the width to 0.9 UI", [&] {
        Trapezoid shape;
        shape.jitter = 50e-12;
        const auto result = measure::eye(trapezoid(pattern(), shape), pattern(), window(shape));
        show(result);
        return first_problem({near("width UI", result.width_ui, 1 - 2 * shape.jitter / shape.ui, 0.01),
                              near("height mV", result.height * 1e3, 600, 1),
                              near("centre ps", result.centre * 1e12, clean_centre, 5)});
    });

    run("eye: slow rising edges centre the eye between crossings, not on the flat top", [&] {
        Trapezoid shape;
        shape.edge = 100e-12;
        shape.rise_edge = 400e-12;
        const auto result = measure::eye(trapezoid(pattern(), shape), pattern(), window(shape));
        show(result);
        // crossings at +200 ps (rise) and +50 ps (fall), so the span is 850 ps centred at 625 ps
        const double expected = (shape.delay + 625e-12) * 1e12;
        return first_problem({near("centre ps", result.centre * 1e12, expected, 5),
                              near("width UI", result.width_ui, 0.85, 0.01),
                              near("height mV", result.height * 1e3, 600, 1)});
    });

    run("eye: an inverted waveform is a closed eye", [&] {
        auto wave = trapezoid(pattern(), clean);
        for (auto &v : wave.value)
            v = 3.0 - v;
        const auto result = measure::eye(wave, pattern(), window(clean));
        show(result);
        if (!(result.height < 0))
            return std::string("the inverted eye is open");
        return first_problem({near("width UI", result.width_ui, 0, 0),
                              near("height mV", result.height * 1e3, -600, 1)});
    });

    run("eye: half the amplitude gives half the height", [&] {
        Trapezoid shape;
        shape.amplitude = 0.3;
        const auto result = measure::eye(trapezoid(pattern(), shape), pattern(), window(shape));
        show(result);
        return first_problem({near("height mV", result.height * 1e3, 300, 1),
                              near("threshold mV", result.threshold * 1e3, 1350, 1)});
    });

    run("eye: the lowest one sets the height, placed first and then last", [&] {
        const auto settings = window(clean);
        const long early = first_bit_in(settings.from, settings.to, 1, false);
        const long late = first_bit_in(settings.from, settings.to, 1, true);
        for (const auto &order : {std::make_pair(early, late), std::make_pair(late, early)}) {
            Trapezoid shape;
            shape.offsets[order.first] = -0.100;
            shape.offsets[order.second] = -0.050;
            const auto result = measure::eye(trapezoid(pattern(), shape), pattern(), settings);
            show(result);
            if (auto problem = near("height mV", result.height * 1e3, 500, 1); !problem.empty())
                return "lowest one at bit " + std::to_string(order.first) + ": " + problem;
        }
        return std::string();
    });

    run("eye: the highest zero sets the height, placed first and then last", [&] {
        const auto settings = window(clean);
        const long early = first_bit_in(settings.from, settings.to, 0, false);
        const long late = first_bit_in(settings.from, settings.to, 0, true);
        for (const auto &order : {std::make_pair(early, late), std::make_pair(late, early)}) {
            Trapezoid shape;
            shape.offsets[order.first] = 0.080;
            shape.offsets[order.second] = 0.030;
            const auto result = measure::eye(trapezoid(pattern(), shape), pattern(), settings);
            show(result);
            if (auto problem = near("height mV", result.height * 1e3, 520, 1); !problem.empty())
                return "highest zero at bit " + std::to_string(order.first) + ": " + problem;
        }
        return std::string();
    });

    run("eye: strobe offset keeps its sign and wraps into one UI", [&] {
        const auto wave = trapezoid(pattern(), clean);
        const std::vector<std::pair<double, double>> offsets = {
            {130, 130}, {-130, -130}, {600, -400}, {-700, 300}};
        for (const auto &offset : offsets) {
            auto settings = window(clean);
            settings.strobe = clean.t0 + 40 * clean.ui + clean_centre * 1e-12 + offset.first * 1e-12;
            const auto result = measure::eye(wave, pattern(), settings);
            std::printf("     strobe %+.0f ps from the centre reads %+.2f ps\n", offset.first,
                        *result.sample_offset * 1e12);
            if (auto problem = near("offset ps", *result.sample_offset * 1e12, offset.second, 5);
                !problem.empty())
                return problem;
        }
        return std::string();
    });

    run("eye: a window with too few ones or zeros is refused", [&] {
        auto settings = window(clean);
        settings.from = 8;
        settings.to = 30;
        return refused([&] { measure::eye(trapezoid(pattern(), clean), pattern(), settings); });
    });

    run("eye: a waveform that misses the window is refused", [&] {
        auto settings = window(clean);
        settings.t0 = 1e-6;
        return refused([&] { measure::eye(trapezoid(pattern(), clean), pattern(), settings); });
    });

    run("eye: a window past the sent bits is refused", [&] {
        auto settings = window(clean);
        settings.to = 201;
        return refused([&] { measure::eye(trapezoid(pattern(), clean), pattern(), settings); });
    });

    run("eye: a missing waveform file is refused", [&] {
        return refused([&] { measure::read_table(cases + "/no_such_wave.txt"); });
    });

    run("eye: a garbled waveform line is refused", [&] {
        return refused([&] { measure::read_table(cases + "/wave_garbled.txt"); });
    });

    run("eye: a garbled first line is not taken for a header", [&] {
        return refused([&] { measure::parse_table("0 1.8e\n1e-12 1.8\n", "inline"); });
    });

    run("eye: a short row is refused", [&] {
        return refused([&] { measure::parse_table("time v(a)\n0 1.8\n1e-12\n", "inline"); });
    });

    run("eye: a header without rows is refused", [&] {
        return refused([&] { measure::parse_table(" time v(a)\n", "inline"); });
    });

    run("eye: columns are found with or without v()", [&] {
        const auto table = measure::parse_table("time v(rclk) v(dq)\n0 0 1\n1 1 0\n", "inline");
        return first_problem({exact("dq", static_cast<long>(table.column("dq")), 2),
                              exact("v(dq)", static_cast<long>(table.column("v(dq)")), 2),
                              refused([&] { table.column("dqs"); })});
    });

    // Slicer margin on the same trapezoid, reference 1.45 V and threshold +20 mV
    const double stop = clean.t0 + 200 * clean.ui;
    auto margin_settings = [&](double centre_ps) {
        measure::MarginSettings settings;
        settings.ui = clean.ui;
        settings.t0 = clean.t0;
        settings.from = 8;
        settings.to = 190;
        settings.centre = centre_ps * 1e-12;
        settings.threshold = 0.020;
        return settings;
    };
    auto even_clock = [&](double shift_ps, double high) {
        const double first = clean.t0 + clean_centre * 1e-12 + shift_ps * 1e-12;
        return measure::rising_crossings(square_clock(first, high, 2 * clean.ui, stop), 0.9);
    };
    const auto clean_wave = trapezoid(pattern(), clean);
    const auto reference = flat(1.45, stop);

    run("margin: known distance against an offset reference and a threshold", [&] {
        const auto result = measure::margin(clean_wave, reference, even_clock(0, clean.ui), pattern(),
                                            margin_settings(clean_centre));
        show_margin(result);
        return first_problem({near("margin mV", result.margin * 1e3, 270, 0.5),
                              near("offset ps", result.sample_offset * 1e12, 0, 0.5),
                              exact("decisions", result.decisions, 91), exact("wrong", result.wrong, 0)});
    });

    run("margin: falling clock edges on the bit crossings are no decisions", [&] {
        const auto result = measure::margin(clean_wave, reference, even_clock(0, 1.5 * clean.ui),
                                            pattern(), margin_settings(clean_centre));
        show_margin(result);
        return first_problem({near("margin mV", result.margin * 1e3, 270, 0.5),
                              exact("decisions", result.decisions, 91)});
    });

    run("margin: the aperture delays each decision after its clock edge", [&] {
        auto settings = margin_settings(clean_centre);
        const auto early = measure::margin(clean_wave, reference, even_clock(-130, clean.ui), pattern(), settings);
        settings.aperture = 130e-12;
        const auto aligned = measure::margin(clean_wave, reference, even_clock(-130, clean.ui), pattern(), settings);
        show_margin(early);
        show_margin(aligned);
        return first_problem({near("offset without aperture ps", early.sample_offset * 1e12, -130, 0.5),
                              near("offset with aperture ps", aligned.sample_offset * 1e12, 0, 0.5)});
    });

    run("margin: the sample offset keeps its sign and wraps into one UI", [&] {
        const std::vector<std::pair<double, double>> offsets = {
            {130, 130}, {-130, -130}, {600, -400}, {-700, 300}};
        for (const auto &offset : offsets) {
            const auto result = measure::margin(clean_wave, reference, even_clock(offset.first, clean.ui),
                                                pattern(), margin_settings(clean_centre));
            show_margin(result);
            if (auto problem = first_problem({near("offset ps", result.sample_offset * 1e12, offset.second, 0.5),
                                              near("margin mV", result.margin * 1e3, 270, 0.5)});
                !problem.empty())
                return problem;
        }
        return std::string();
    });

    run("margin: a low one sets the margin, placed first and then last", [&] {
        const long early = even_bit_in(8, 190, 1, false);
        const long late = even_bit_in(8, 190, 1, true);
        for (const auto &order : {std::make_pair(early, late), std::make_pair(late, early)}) {
            Trapezoid shape;
            shape.offsets[order.first] = -0.100;
            shape.offsets[order.second] = -0.050;
            const auto result = measure::margin(trapezoid(pattern(), shape), reference, even_clock(0, clean.ui),
                                                pattern(), margin_settings(clean_centre));
            show_margin(result);
            if (auto problem = first_problem({near("margin mV", result.margin * 1e3, 230, 0.5),
                                              exact("worst bit", result.worst_bit, order.first)});
                !problem.empty())
                return problem;
        }
        return std::string();
    });

    run("margin: a high zero sets the margin, placed first and then last", [&] {
        const long early = even_bit_in(8, 190, 0, false);
        const long late = even_bit_in(8, 190, 0, true);
        for (const auto &order : {std::make_pair(early, late), std::make_pair(late, early)}) {
            Trapezoid shape;
            shape.offsets[order.first] = 0.120;
            shape.offsets[order.second] = 0.060;
            const auto result = measure::margin(trapezoid(pattern(), shape), reference, even_clock(0, clean.ui),
                                                pattern(), margin_settings(clean_centre));
            show_margin(result);
            if (auto problem = first_problem({near("margin mV", result.margin * 1e3, 150, 0.5),
                                              exact("worst bit", result.worst_bit, order.first)});
                !problem.empty())
                return problem;
        }
        return std::string();
    });

    run("margin: a zero above the threshold reads negative and counts as wrong", [&] {
        Trapezoid shape;
        shape.offsets[even_bit_in(8, 190, 0, false)] = 0.400;
        const auto result = measure::margin(trapezoid(pattern(), shape), reference, even_clock(0, clean.ui),
                                            pattern(), margin_settings(clean_centre));
        show_margin(result);
        return first_problem({near("margin mV", result.margin * 1e3, -130, 0.5), exact("wrong", result.wrong, 1)});
    });

    run("margin: an inverted slicer input reads negative", [&] {
        auto wave = clean_wave;
        for (auto &v : wave.value)
            v = 3.0 - v;
        const auto result = measure::margin(wave, reference, even_clock(0, clean.ui), pattern(),
                                            margin_settings(clean_centre));
        show_margin(result);
        return first_problem({near("margin mV", result.margin * 1e3, -330, 0.5),
                              exact("wrong", result.wrong, result.decisions)});
    });

    run("margin: a clock without edges in the window is refused", [&] {
        const auto settings = margin_settings(clean_centre);
        const auto idle = measure::rising_crossings(flat(0, stop), 0.9);
        const auto early = measure::rising_crossings(square_clock(0.1e-9, 1e-9, 2e-9, 12e-9), 0.9);
        return first_problem({exact("idle edges", static_cast<long>(idle.size()), 0),
                              refused([&] { measure::margin(clean_wave, reference, idle, pattern(), settings); }),
                              refused([&] { measure::margin(clean_wave, reference, early, pattern(), settings); })});
    });

    run("margin: a window past the sent bits or a zero unit interval is refused", [&] {
        auto past = margin_settings(clean_centre);
        past.to = 201;
        auto zero = margin_settings(clean_centre);
        zero.ui = 0;
        const auto edges = even_clock(0, clean.ui);
        return first_problem({refused([&] { measure::margin(clean_wave, reference, edges, pattern(), past); }),
                              refused([&] { measure::margin(clean_wave, reference, edges, pattern(), zero); })});
    });

    // Bit compare
    const auto sent = prbs::sequence(prbs::pin_start, 300);

    run("compare: a positive latency of 5 bits", [&] {
        measure::Bits received(sent.begin() + 5, sent.begin() + 285);
        const auto result = measure::compare(sent, received);
        show_compare(result);
        return first_problem({exact("latency", result.latency_bits, 5), exact("errors", result.errors, 0),
                              exact("bits", result.bits, 272)});
    });

    run("compare: a negative latency of 7 bits", [&] {
        measure::Bits received(7, 0);
        received.insert(received.end(), sent.begin(), sent.begin() + 250);
        const auto result = measure::compare(sent, received);
        show_compare(result);
        return first_problem({exact("latency", result.latency_bits, -7), exact("errors", result.errors, 0),
                              exact("bits", result.bits, 249)});
    });

    run("compare: five planted errors counted, one before settling ignored", [&] {
        measure::Bits received(sent.begin() + 5, sent.begin() + 285);
        flip(received, {3, 20, 21, 100, 200, 279});
        const auto result = measure::compare(sent, received);
        show_compare(result);
        return first_problem({exact("latency", result.latency_bits, 5), exact("errors", result.errors, 5)});
    });

    run("compare: an all-zero receiver shows its missing ones as errors", [&] {
        const measure::Bits received(280, 0);
        const auto result = measure::compare(sent, received);
        show_compare(result);
        if (result.errors < result.bits / 3)
            return std::string("too few errors for a dead receiver");
        return first_problem({exact("errors", result.errors, result.ones_sent),
                              exact("ones received", result.ones_received, 0)});
    });

    run("compare: ones counted on both sides", [&] {
        measure::Bits received(sent.begin() + 5, sent.begin() + 285);
        flip(received, {50});
        const auto result = measure::compare(sent, received);
        show_compare(result);
        long ones = 0;
        for (long j = 8; j < 280; ++j)
            ones += sent[j + 5];
        const long change = sent[55] ? -1 : 1;
        return first_problem({exact("ones sent", result.ones_sent, ones),
                              exact("ones received", result.ones_received, ones + change)});
    });

    run("compare: the better latency wins found first or last in the search", [&] {
        // A 60-bit period makes D and D - 60 compete, each seeing its own end of the sent stream.
        struct Case {
            long shift;
            std::vector<long> flips;
            long expected;
            long errors;
        };
        const std::vector<Case> checks = {
            {30, {5, 10}, 30, 0},
            {30, {380, 390}, -30, 0},
            {5, {350, 360, 370, 2}, -55, 1},
            {5, {2, 4, 6, 380}, 5, 1},
        };
        for (const auto &check : checks) {
            auto sent_periodic = periodic(60, 400, 0);
            const auto received = periodic(60, 400, check.shift);
            flip(sent_periodic, check.flips);
            const auto result = measure::compare(sent_periodic, received);
            show_compare(result);
            if (auto problem = first_problem({exact("latency", result.latency_bits, check.expected),
                                              exact("errors", result.errors, check.errors)});
                !problem.empty())
                return problem;
        }
        return std::string();
    });

    run("compare: a tie goes to the smaller |D|, then to the positive one", [&] {
        const std::vector<std::pair<long, long>> checks = {{5, 5}, {-5, -5}, {30, 30}};
        for (const auto &check : checks) {
            const auto result = measure::compare(periodic(60, 400, 0), periodic(60, 400, check.first));
            show_compare(result);
            if (auto problem = exact("latency", result.latency_bits, check.second); !problem.empty())
                return problem;
        }
        return std::string();
    });

    run("compare: an overlap under 100 bits is refused", [&] {
        const measure::Bits short_sent(sent.begin(), sent.begin() + 100);
        const measure::Bits short_received(sent.begin(), sent.begin() + 100);
        return refused([&] { measure::compare(short_sent, short_received); });
    });

    run("compare: a constant sent window is refused", [&] {
        const measure::Bits ones(300, 1);
        return refused([&] { measure::compare(ones, ones); });
    });

    run("compare: a garbled bit file is refused", [&] {
        return refused([&] { measure::read_bits(cases + "/bits_garbled.txt"); });
    });

    run("compare: an empty bit file is refused", [&] {
        return refused([&] { measure::read_bits(cases + "/bits_empty.txt"); });
    });

    run("compare: a missing bit file is refused", [&] {
        return refused([&] { measure::read_bits(cases + "/no_such_bits.txt"); });
    });

    // Deserialiser sampling
    run("deser: three words in q0..q3 order", [&] {
        const auto result = measure::deserialise(measure::read_table(cases + "/deser_words.txt"), 1.8, 0);
        std::string stream;
        for (auto bit : result.stream)
            stream += bit ? '1' : '0';
        std::printf("     %s, %ld words\n", stream.c_str(), result.words);
        if (stream != "101000111110")
            return "stream " + stream + ", expected 101000111110";
        return exact("words", result.words, 3);
    });

    run("deser: the start time drops edges at or before it", [&] {
        const auto table = measure::read_table(cases + "/deser_words.txt");
        const auto kept = measure::deserialise(table, 1.8, 1.04e-9);
        const auto dropped = measure::deserialise(table, 1.8, 1.06e-9);
        return first_problem({exact("words after 1.04 ns", kept.words, 3),
                              exact("words after 1.06 ns", dropped.words, 2),
                              exact("first bit after 1.06 ns", dropped.stream[0], 0)});
    });

    run("deser: a clock without rising crossings is refused", [&] {
        return refused([&] { measure::deserialise(measure::read_table(cases + "/deser_flat.txt"), 1.8, 0); });
    });

    run("deser: no edge after the start time is refused", [&] {
        return refused([&] {
            measure::deserialise(measure::read_table(cases + "/deser_words.txt"), 1.8, 5.5e-9);
        });
    });

    run("deser: a table with a time column per vector is refused", [&] {
        return refused([&] {
            measure::parse_table(" time v(rclk) time v(q0)\n0 0 0 1\n1e-9 1.8 1e-9 1\n", "inline");
        });
    });

    run("deser: a table short of columns is refused", [&] {
        return refused([&] { measure::deserialise(measure::parse_table("0 0 0\n1 1 1\n", "inline"), 1.8, 0); });
    });

    // Delay pick
    run("pick-delay: best code near the low end gives way to the interior", [&] {
        const auto rows = delay_table();
        const auto kept = measure::pick_delay(rows, 485.9, 1000, 8);
        const auto unguarded = measure::pick_delay(rows, 485.9, 1000, 0);
        std::printf("     code %ld at %.2f ps, without margin code %ld at %.2f ps\n", kept.code,
                    kept.phase_ps, unguarded.code, unguarded.phase_ps);
        return first_problem({exact("code", kept.code, 216), near("phase ps", kept.phase_ps, 501.1, 0.01),
                              exact("code without margin", unguarded.code, 3)});
    });

    run("pick-delay: best code near the high end gives way to the interior", [&] {
        const auto rows = delay_table();
        const auto kept = measure::pick_delay(rows, 315.6, 1000, 8);
        const auto unguarded = measure::pick_delay(rows, 315.6, 1000, 0);
        std::printf("     code %ld at %.2f ps, without margin code %ld at %.2f ps\n", kept.code,
                    kept.phase_ps, unguarded.code, unguarded.phase_ps);
        return first_problem({exact("code", kept.code, 39), near("phase ps", kept.phase_ps, 498.9, 0.01),
                              exact("code without margin", unguarded.code, 252)});
    });

    run("pick-delay: a negative t0 wraps into the unit interval", [&] {
        const auto pick = measure::pick_delay(delay_table(), 485.9 - 2000, 1000, 8);
        return first_problem({exact("code", pick.code, 216), near("phase ps", pick.phase_ps, 501.1, 0.01)});
    });

    run("pick-delay: a table too short for the margin uses every code", [&] {
        const std::vector<measure::CodeRow> rows = {{0, 100}, {1, 480}, {2, 900}};
        const auto pick = measure::pick_delay(rows, 0, 1000, 8);
        if (pick.margin_applied)
            return std::string("margin reported as applied");
        return exact("code", pick.code, 1);
    });

    run("pick-delay: a repeated or fractional code is refused", [&] {
        return first_problem({refused([] { measure::code_rows(measure::parse_table("0 1\n0 2\n", "inline")); }),
                              refused([] { measure::code_rows(measure::parse_table("0.5 1\n", "inline")); }),
                              refused([] { measure::code_rows(measure::parse_table("0 1 2\n", "inline")); })});
    });

    // Reference pick
    run("pick-vref: mid-scale target", [&] {
        const auto pick = measure::pick_vref(ladder(false), 1350);
        std::printf("     code %ld at %.2f mV\n", pick.code, pick.mv);
        return first_problem({exact("code", pick.code, 36), near("mV", pick.mv, 1351.01, 0.01)});
    });

    run("pick-vref: targets off either end pick the end codes, in both ladder directions", [&] {
        return first_problem({exact("low, rising", measure::pick_vref(ladder(false), 900).code, 0),
                              exact("high, rising", measure::pick_vref(ladder(false), 1700).code, 63),
                              exact("low, falling", measure::pick_vref(ladder(true), 900).code, 63),
                              exact("high, falling", measure::pick_vref(ladder(true), 1700).code, 0)});
    });

    run("pick-vref: an empty table is refused", [&] {
        return refused([] { measure::pick_vref({}, 1350); });
    });

    // Driver overlap
    run("overlap: one rising edge gives its known charge and leaves the falling edge out", [&] {
        const auto wave = driver({{2e-9, 14e-3}}, 6e-9);
        const auto result = measure::overlap(wave.pad, wave.pullup, wave.pulldown, 0.5e-9, 1e-9);
        std::printf("     %.4f pC, peak %.3f mA at %.3f ns, %ld edges\n", result.charge * 1e12,
                    result.peak * 1e3, result.edge_time * 1e9, result.edges);
        return first_problem({near("pC", result.charge * 1e12, 0.7, 0.003),
                              near("peak mA", result.peak * 1e3, 7.0, 0.01),
                              near("edge ns", result.edge_time * 1e9, 2.0, 0.001),
                              exact("edges", result.edges, 1)});
    });

    run("overlap: the worst rising edge wins in both orders", [&] {
        const auto first = driver({{2e-9, 14e-3}, {6e-9, 7e-3}}, 10e-9);
        const auto second = driver({{2e-9, 7e-3}, {6e-9, 14e-3}}, 10e-9);
        const auto a = measure::overlap(first.pad, first.pullup, first.pulldown, 0.5e-9, 1e-9);
        const auto b = measure::overlap(second.pad, second.pullup, second.pulldown, 0.5e-9, 1e-9);
        std::printf("     big edge first %.4f pC at %.3f ns, small edge first %.4f pC at %.3f ns\n",
                    a.charge * 1e12, a.edge_time * 1e9, b.charge * 1e12, b.edge_time * 1e9);
        return first_problem({near("pC, big first", a.charge * 1e12, 0.7, 0.003),
                              near("edge ns, big first", a.edge_time * 1e9, 2.0, 0.001),
                              near("pC, small first", b.charge * 1e12, 0.7, 0.003),
                              near("edge ns, small first", b.edge_time * 1e9, 6.0, 0.001),
                              exact("edges", b.edges, 2)});
    });

    run("overlap: the smaller edge alone gives its own charge", [&] {
        const auto wave = driver({{2e-9, 7e-3}}, 6e-9);
        const auto result = measure::overlap(wave.pad, wave.pullup, wave.pulldown, 0.5e-9, 1e-9);
        return near("pC", result.charge * 1e12, 0.4667, 0.003);
    });

    run("overlap: a current of the wrong sign is refused", [&] {
        const auto wave = driver({{2e-9, 14e-3}}, 6e-9);
        return first_problem(
            {refused([&] { measure::overlap(wave.pad, negated(wave.pullup), wave.pulldown, 0.5e-9, 1e-9); }),
             refused([&] { measure::overlap(wave.pad, wave.pullup, negated(wave.pulldown), 0.5e-9, 1e-9); })});
    });

    run("overlap: a flat pad, unequal time columns, no whole window and bad settings are refused", [&] {
        const auto wave = driver({{2e-9, 14e-3}}, 6e-9);
        auto flat = wave.pad;
        for (auto &value : flat.value)
            value = 1.8;
        auto shifted = wave.pullup;
        shifted.time.back() += 1e-12;
        return first_problem(
            {refused([&] { measure::overlap(flat, wave.pullup, wave.pulldown, 0.5e-9, 1e-9); }),
             refused([&] { measure::overlap(wave.pad, shifted, wave.pulldown, 0.5e-9, 1e-9); }),
             refused([&] { measure::overlap(wave.pad, wave.pullup, wave.pulldown, 1.8e-9, 1e-9); }),
             refused([&] { measure::overlap(wave.pad, wave.pullup, wave.pulldown, 0.5e-9, 0); })});
    });

    run("overlap: a missing file, a garbled row and a missing column are refused", [&] {
        const std::string text = "time pad pullup pulldown\n0 0.9 0 0.014\n1e-12 0.9 oops 0.014\n";
        const auto good = measure::parse_table("time pad pullup pulldown\n0 0.9 0 0.014\n1e-12 0.9 0 0.014\n",
                                               "inline");
        return first_problem({refused([] { measure::read_table(cases + "/no_such_currents.txt"); }),
                              refused([&] { measure::parse_table(text, "inline"); }),
                              refused([&] { good.column("pullup_current"); })});
    });

    // Pre-driver charge and peak
    run("predriver: four periods give 1.5 pC a period at a 10 mA peak", [&] {
        const auto wave = predriver_wave(8);
        const auto result = measure::predriver(wave.pad, wave.supply, 0.5e-9);
        std::printf("     %.4f pC a period, peak %.3f mA at %.3f ns, %ld transitions\n", result.charge * 1e12,
                    result.peak * 1e3, result.peak_time * 1e9, result.transitions);
        return first_problem({near("pC", result.charge * 1e12, 1.5, 0.005),
                              near("peak mA", result.peak * 1e3, 10.0, 0.01),
                              near("peak ns", result.peak_time * 1e9, 1.0, 0.001),
                              exact("transitions", result.transitions, 8)});
    });

    run("predriver: the tallest pulse sets the peak, early or late", [&] {
        const auto early = predriver_wave(8, 1);
        const auto late = predriver_wave(8, 6);
        const auto a = measure::predriver(early.pad, early.supply, 0.5e-9);
        const auto b = measure::predriver(late.pad, late.supply, 0.5e-9);
        std::printf("     early %.3f mA at %.3f ns, late %.3f mA at %.3f ns\n", a.peak * 1e3, a.peak_time * 1e9,
                    b.peak * 1e3, b.peak_time * 1e9);
        return first_problem({near("peak mA, early", a.peak * 1e3, 20.0, 0.01),
                              near("peak ns, early", a.peak_time * 1e9, 2.0, 0.001),
                              near("peak mA, late", b.peak * 1e3, 20.0, 0.01),
                              near("peak ns, late", b.peak_time * 1e9, 7.0, 0.001)});
    });

    run("predriver: a start after the first transitions leaves them out", [&] {
        const auto wave = predriver_wave(8);
        const auto result = measure::predriver(wave.pad, wave.supply, 2.5e-9);
        return first_problem({near("pC", result.charge * 1e12, 1.5, 0.005),
                              exact("transitions", result.transitions, 6)});
    });

    run("predriver: a negated current, a flat pad, one transition and unequal time columns are refused", [&] {
        const auto wave = predriver_wave(8);
        const auto single = predriver_wave(1);
        auto flat = wave.pad;
        for (auto &value : flat.value)
            value = 1.8;
        auto shifted = wave.supply;
        shifted.time.back() += 1e-12;
        return first_problem({refused([&] { measure::predriver(wave.pad, negated(wave.supply), 0.5e-9); }),
                              refused([&] { measure::predriver(flat, wave.supply, 0.5e-9); }),
                              refused([&] { measure::predriver(single.pad, single.supply, 0.5e-9); }),
                              refused([&] { measure::predriver(wave.pad, shifted, 0.5e-9); }),
                              refused([&] { measure::predriver(wave.pad, wave.supply, 20e-9); })});
    });

    // Supply energy at 50% zero density
    const auto three_to_one = [&](const char *pattern, double density, long zeros, long ones) {
        const auto bits = repeated(pattern, 56);
        const auto result = measure::slot_energy(supply(bits), bits, energy_window());
        std::printf("     %.4f pJ, zeros %.4f pC, ones %.4f pC, density %.3f\n", result.energy * 1e12,
                    result.zero_charge * 1e12, result.one_charge * 1e12, result.zero_density);
        return first_problem({near("pJ", result.energy * 1e12, 14.4, 0.05),
                              near("zero pC", result.zero_charge * 1e12, 14.0, 0.02),
                              near("one pC", result.one_charge * 1e12, 2.0, 0.02),
                              near("zero density", result.zero_density, density, 1e-12),
                              exact("zeros", result.zeros, zeros), exact("ones", result.ones, ones)});
    };
    run("energy: three ones to a zero weigh the zero charge and the one charge equally",
        [&] { return three_to_one("1110", 0.25, 10, 30); });
    run("energy: three zeros to a one give the same energy", [&] { return three_to_one("0001", 0.75, 30, 10); });

    run("energy: slots half a UI late mix the bits and miss the known answer", [&] {
        const auto bits = repeated("1110", 56);
        auto late = energy_window();
        late.t0 += 0.5e-9;
        const auto result = measure::slot_energy(supply(bits), bits, late);
        std::printf("     %.4f pJ, zeros %.4f pC, ones %.4f pC\n", result.energy * 1e12,
                    result.zero_charge * 1e12, result.one_charge * 1e12);
        if (std::fabs(result.energy * 1e12 - 14.4) < 1.0)
            return std::string("half a UI of slot shift stays within 1 pJ of the known answer");
        return near("zero pC", result.zero_charge * 1e12, 8.0, 0.02);
    });

    run("energy: a window of ones alone, a window past the samples and a charging supply are refused", [&] {
        const auto bits = repeated("1110", 56);
        const auto ones = repeated("1", 56);
        auto past = energy_window();
        past.to = 56;
        past.t0 += 1e-9;
        auto zero_vdd = energy_window();
        zero_vdd.vdd = 0;
        return first_problem({refused([&] { measure::slot_energy(supply(ones), ones, energy_window()); }),
                              refused([&] { measure::slot_energy(supply(bits), bits, past); }),
                              refused([&] { measure::slot_energy(negated(supply(bits)), bits, energy_window()); }),
                              refused([&] { measure::slot_energy(supply(bits), bits, zero_vdd); })});
    });

    run("energy: a missing file, a garbled row and a missing column are refused", [&] {
        const auto good = measure::parse_table("window_time i_vdq\n0 -0.014\n1e-12 -0.014\n", "inline");
        return first_problem({refused([] { measure::read_table(cases + "/no_such_supply.txt"); }),
                              refused([] { measure::parse_table("window_time i_vdq\n0 -0.014\n1e-12 -1.4e-2x\n",
                                                                "inline"); }),
                              refused([&] { good.column("i_vdd"); })});
    });

    // Shared readers
    run("readers: a whole finite number is read, and a partial, empty or infinite token is not", [&] {
        double value = 0;
        std::vector<std::string> problems;
        if (!measure::parse_number("-2.5e-3", value) || value != -2.5e-3)
            problems.push_back("-2.5e-3 read as " + std::to_string(value));
        for (const char *token : {"", "1.0x", "x1", "inf", "nan", "1e999"})
            if (measure::parse_number(token, value))
                problems.push_back(std::string("'") + token + "' read as a number");
        const auto words = measure::split_words("  time\tv(dq)  1e-9 ");
        if (words != std::vector<std::string>{"time", "v(dq)", "1e-9"})
            problems.push_back("split into " + std::to_string(words.size()) + " words");
        problems.push_back(refused([] { measure::read_text(cases + "/no_such_file.txt"); }));
        problems.push_back(refused([] { measure::read_text(cases); }));
        return first_problem(problems);
    });

    // Bit window of eye, margin and energy
    run("bit window: the whole stream passes, and each bad bound or unit interval is refused", [&] {
        const auto bits = repeated("10", 10);
        const auto window_of = [](double ui, double t0, long from, long to) {
            measure::BitWindow window;
            window.ui = ui;
            window.t0 = t0;
            window.from = from;
            window.to = to;
            return window;
        };
        measure::check_bit_window(window_of(1e-9, -2e-9, 0, 10), bits);
        measure::check_bit_window(window_of(1e-9, 0, 9, 10), bits);
        std::vector<std::string> problems;
        for (const auto &window : {window_of(0, 0, 0, 10), window_of(-1e-9, 0, 0, 10), window_of(1e-9, NAN, 0, 10),
                                   window_of(1e-9, INFINITY, 0, 10), window_of(1e-9, 0, -1, 10),
                                   window_of(1e-9, 0, 5, 5), window_of(1e-9, 0, 6, 5), window_of(1e-9, 0, 0, 11)})
            problems.push_back(refused([&] { measure::check_bit_window(window, bits); }));
        return first_problem(problems);
    });

    run("bit window: eye, margin and energy refuse a window one bit past the stream", [&] {
        const auto bits = pattern();
        auto eye_settings = window(clean);
        eye_settings.to = static_cast<long>(bits.size()) + 1;
        auto margin_settings = measure::MarginSettings();
        static_cast<measure::BitWindow &>(margin_settings) = eye_settings;
        auto energy_settings = energy_window();
        energy_settings.to = static_cast<long>(bits.size()) + 1;
        const auto wave = trapezoid(bits, clean);
        return first_problem({refused([&] { measure::eye(wave, bits, eye_settings); }),
                              refused([&] { measure::margin(wave, wave, {1e-9, 2e-9}, bits, margin_settings); }),
                              refused([&] { measure::slot_energy(wave, bits, energy_settings); })});
    });

    // Command words of the tools
    run("commands: the named command runs with its options, and a bad command or option is refused", [&] {
        long seen = -1;
        const std::vector<measure::Command> commands = {
            {"first", {"count"}, [&](const measure::Options &options) { seen = options.integer("count"); return 0; }},
            {"second", {"count"}, [&](const measure::Options &options) {
                 seen = 100 + options.integer("count");
                 return 3;
             }}};
        const auto call = [&](std::vector<std::string> words) {
            std::vector<char *> argv;
            for (auto &word : words)
                argv.push_back(word.data());
            return measure::run_command(static_cast<int>(argv.size()), argv.data(), "tool", "usage\n", commands, 5);
        };
        return first_problem({exact("second's status", call({"tool", "second", "--count", "7"}), 3),
                              exact("second's count", seen, 107),
                              exact("first's status", call({"tool", "first", "--count", "2"}), 0),
                              exact("first's count", seen, 2),
                              exact("unknown command", call({"tool", "third"}), 2),
                              exact("no command", call({"tool"}), 2),
                              exact("unknown option", call({"tool", "first", "--size", "2"}), 5),
                              exact("garbled value", call({"tool", "first", "--count", "2x"}), 5),
                              exact("missing value", call({"tool", "first", "--count"}), 5),
                              exact("count after the refusals", seen, 2)});
    });

    return check::summary();
}
