// Lane measurements
#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

namespace measure {

std::string read_text(const std::string &path)
{
    std::error_code status;
    if (!std::filesystem::is_regular_file(path, status))
        throw InputError("cannot open " + path);
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw InputError("cannot open " + path);
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw InputError("cannot read " + path);
    return text.str();
}

bool parse_number(const std::string &token, double &value)
{
    if (token.empty())
        return false;
    errno = 0;
    char *end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size() && errno != ERANGE && std::isfinite(value);
}

std::vector<std::string> split_words(const std::string &line)
{
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

namespace {

std::string strip_probe(const std::string &name)
{
    if (name.size() > 3 && (name[0] == 'v' || name[0] == 'V') && name[1] == '(' && name.back() == ')')
        return name.substr(2, name.size() - 3);
    return name;
}

}  // namespace

// Bits

Bits parse_bits(const std::string &text, const std::string &source)
{
    Bits bits;
    long line = 1;
    for (char character : text) {
        if (character == '\n')
            ++line;
        if (character == '0' || character == '1')
            bits.push_back(static_cast<std::uint8_t>(character - '0'));
        else if (!std::isspace(static_cast<unsigned char>(character)))
            throw InputError(source + ":" + std::to_string(line) + ": unexpected character '" +
                             std::string(1, character) + "' in a bit stream");
    }
    if (bits.empty())
        throw InputError(source + ": no bits");
    return bits;
}

Bits read_bits(const std::string &path)
{
    return parse_bits(read_text(path), path);
}

// Tables

std::size_t Table::column(const std::string &name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return i;
    for (std::size_t i = 0; i < names.size(); ++i)
        if (strip_probe(names[i]) == strip_probe(name))
            return i;
    throw InputError("no column named " + name);
}

Table parse_table(const std::string &text, const std::string &source)
{
    Table table;
    std::istringstream stream(text);
    std::string line;
    long number = 0;
    bool first = true;
    while (std::getline(stream, line)) {
        ++number;
        const auto tokens = split_words(line);
        if (tokens.empty() || tokens[0][0] == '#')
            continue;

        // parse a data row, or take a first line of names only as the header
        std::vector<double> row(tokens.size());
        std::size_t numbers = 0;
        for (std::size_t i = 0; i < tokens.size(); ++i)
            numbers += parse_number(tokens[i], row[i]);
        const std::string where = source + ":" + std::to_string(number);
        if (numbers != tokens.size()) {
            if (!first || numbers != 0)
                throw InputError(where + ": cannot parse '" + line + "'");
            table.names = tokens;
            first = false;
            continue;
        }
        first = false;

        // check the width against the first row
        if (table.columns.empty()) {
            if (!table.names.empty() && table.names.size() != row.size())
                throw InputError(where + ": " + std::to_string(row.size()) + " values under " +
                                 std::to_string(table.names.size()) + " names");
            table.columns.resize(row.size());
        } else if (row.size() != table.columns.size()) {
            throw InputError(where + ": " + std::to_string(row.size()) + " values, expected " +
                             std::to_string(table.columns.size()));
        }
        for (std::size_t i = 0; i < row.size(); ++i)
            table.columns[i].push_back(row[i]);
    }
    if (table.rows() == 0)
        throw InputError(source + ": no data rows");

    // refuse a wrdata table with a time column per vector
    for (std::size_t i = 1; i < table.names.size(); ++i)
        if (table.names[i] == table.names[0])
            throw InputError(source + ": column " + table.names[0] +
                             " repeats, so write the table with wr_singlescale set");
    return table;
}

Table read_table(const std::string &path)
{
    return parse_table(read_text(path), path);
}

// Waveforms

Waveform waveform(const Table &table, std::size_t column)
{
    if (column == 0 || column >= table.columns.size())
        throw InputError("waveform column " + std::to_string(column) + " is not in the table");
    if (table.rows() < 2)
        throw InputError("a waveform needs at least two rows");
    Waveform wave{table.columns[0], table.columns[column]};
    for (std::size_t i = 1; i < wave.time.size(); ++i)
        if (wave.time[i] < wave.time[i - 1])
            throw InputError("time goes backwards at row " + std::to_string(i + 1));
    return wave;
}

double Waveform::at(double t) const
{
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    const double span = time[i] - time[i - 1];
    if (span <= 0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

// Bit compare

CompareResult compare(const Bits &sent, const Bits &received, long settle, long max_latency)
{
    if (settle < 0 || max_latency < 0)
        throw InputError("settle and max latency must not be negative");
    const long sent_size = static_cast<long>(sent.size());
    const long received_size = static_cast<long>(received.size());

    // search D = 0, +1, -1, +2, -2 ... so ties keep the smaller |D|
    bool found = false;
    CompareResult best;
    for (long step = 0; step <= 2 * max_latency; ++step) {
        const long latency = (step % 2 == 1) ? (step + 1) / 2 : -step / 2;
        const long first = std::max(settle, -latency);
        const long last = std::min(received_size, sent_size - latency);
        if (last - first < minimum_overlap)
            continue;
        long errors = 0;
        for (long j = first; j < last; ++j)
            errors += sent[static_cast<std::size_t>(j + latency)] != received[static_cast<std::size_t>(j)];
        if (found && errors >= best.errors)
            continue;
        found = true;
        best.errors = errors;
        best.bits = last - first;
        best.latency_bits = latency;
    }
    if (!found)
        throw InputError("fewer than " + std::to_string(minimum_overlap) +
                         " bits overlap at every latency");

    // count ones over the compared bits
    const long first = std::max(settle, -best.latency_bits);
    for (long j = first; j < first + best.bits; ++j) {
        best.ones_sent += sent[static_cast<std::size_t>(j + best.latency_bits)];
        best.ones_received += received[static_cast<std::size_t>(j)];
    }
    if (best.ones_sent == 0 || best.ones_sent == best.bits)
        throw InputError("the sent bits in the compared window are constant");
    return best;
}

// Deserialiser sampling

DeserResult deserialise(const Table &table, double vdd, double after)
{
    if (!(vdd > 0))
        throw InputError("vdd must be positive");
    if (table.columns.size() != 6)
        throw InputError("deser needs exactly the columns time rclk q0 q1 q2 q3");
    const double half = vdd / 2;
    const auto &time = table.columns[0];
    const auto &clock = table.columns[1];

    DeserResult result;
    for (std::size_t i = 1; i < table.rows(); ++i) {
        if (!(clock[i - 1] < half && clock[i] >= half))
            continue;

        // interpolate the crossing, then every q at the same fraction
        const double fraction = (half - clock[i - 1]) / (clock[i] - clock[i - 1]);
        const double crossing = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (crossing <= after)
            continue;
        for (std::size_t q = 2; q < 6; ++q) {
            const auto &data = table.columns[q];
            const double level = data[i - 1] + fraction * (data[i] - data[i - 1]);
            result.stream.push_back(level > half ? 1 : 0);
        }
        ++result.words;
    }
    if (result.words == 0)
        throw InputError("no rising rclk crossing after the start time");
    return result;
}

// Bit window

void check_bit_window(const BitWindow &window, const Bits &bits)
{
    if (!(window.ui > 0) || !std::isfinite(window.t0))
        throw InputError("the unit interval must be positive and t0 finite");
    if (window.from < 0 || window.to <= window.from || window.to > static_cast<long>(bits.size()))
        throw InputError("the bit window [" + std::to_string(window.from) + ", " +
                         std::to_string(window.to) + ") is not inside the " +
                         std::to_string(bits.size()) + " sent bits");
}

// Eye

namespace {

struct PhaseSample {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    long ones = 0;
    long zeros = 0;

    bool usable() const { return ones >= eye_minimum_each && zeros >= eye_minimum_each; }
    double height() const { return lowest_one - highest_zero; }
};

PhaseSample sample_phase(const Waveform &wave, const Bits &bits, const EyeSettings &settings,
                         double tau)
{
    PhaseSample sample;
    const double start = wave.time.front();
    const double stop = wave.time.back();
    for (long n = settings.from; n < settings.to; ++n) {
        const double t = settings.t0 + static_cast<double>(n) * settings.ui + tau;
        if (t < start || t > stop)
            continue;
        const double v = wave.at(t);
        if (bits[static_cast<std::size_t>(n)]) {
            sample.lowest_one = std::min(sample.lowest_one, v);
            ++sample.ones;
        } else {
            sample.highest_zero = std::max(sample.highest_zero, v);
            ++sample.zeros;
        }
    }
    return sample;
}

}  // namespace

EyeResult eye(const Waveform &wave, const Bits &bits, const EyeSettings &settings)
{
    check_bit_window(settings, bits);
    if (wave.time.size() < 2)
        throw InputError("a waveform needs at least two rows");

    // check the pattern holds both values
    const long ones = std::count(bits.begin() + settings.from, bits.begin() + settings.to, 1);
    const long zeros = (settings.to - settings.from) - ones;
    if (ones < eye_minimum_each || zeros < eye_minimum_each)
        throw InputError("the bit window holds " + std::to_string(ones) + " ones and " +
                         std::to_string(zeros) + " zeros, fewer than " +
                         std::to_string(eye_minimum_each) + " of one value");

    // scan the phase grid
    const int steps = eye_span_ui * eye_steps_per_ui;
    const double step = settings.ui / eye_steps_per_ui;
    std::vector<PhaseSample> grid(static_cast<std::size_t>(steps));
    double best_height = -std::numeric_limits<double>::infinity();
    for (int k = 0; k < steps; ++k) {
        grid[k] = sample_phase(wave, bits, settings, k * step);
        if (grid[k].usable())
            best_height = std::max(best_height, grid[k].height());
    }
    if (!std::isfinite(best_height))
        throw InputError("the waveform covers fewer than " + std::to_string(eye_minimum_each) +
                         " bits of each value at every phase");

    // centre on the longest run at the top, since a flat eye has many maxima
    const double flat = 1e-6;
    int centre = -1;
    int longest = 0;
    for (int k = 0; k < steps;) {
        if (!grid[k].usable() || grid[k].height() < best_height - flat) {
            ++k;
            continue;
        }
        int end = k;
        while (end + 1 < steps && grid[end + 1].usable() &&
               grid[end + 1].height() >= best_height - flat)
            ++end;
        if (end - k + 1 > longest) {
            longest = end - k + 1;
            centre = k + (end - k) / 2;
        }
        k = end + 1;
    }

    EyeResult result;
    const PhaseSample &top = grid[centre];
    result.height = top.height();
    result.threshold = (top.lowest_one + top.highest_zero) / 2;
    result.centre = centre * step;
    result.bits = top.ones + top.zeros;

    // widen from the centre while every sample sits on its own side
    if (result.height > 0) {
        auto margin = [&](int k) {
            return std::min(grid[k].lowest_one - result.threshold,
                            result.threshold - grid[k].highest_zero);
        };
        auto edge = [&](int inside, int direction) {
            int k = inside;
            while (k + direction >= 0 && k + direction < steps && grid[k + direction].usable() &&
                   margin(k + direction) > 0)
                k += direction;
            const int outside = k + direction;
            if (outside < 0 || outside >= steps || !grid[outside].usable()) {
                result.truncated = true;
                return k * step;
            }
            const double fraction = margin(k) / (margin(k) - margin(outside));
            return (k + direction * fraction) * step;
        };
        const double left = edge(centre, -1);
        const double right = edge(centre, +1);
        result.width_ui = (right - left) / settings.ui;

        // the eye centre is midway between the crossings, where the height is read
        result.centre = (left + right) / 2;
        const PhaseSample middle = sample_phase(wave, bits, settings, result.centre);
        result.height = middle.height();
        result.bits = middle.ones + middle.zeros;
    }

    // wrap the strobe offset into one UI
    if (settings.strobe) {
        const double offset = *settings.strobe - settings.t0 - result.centre;
        result.sample_offset =
            offset - settings.ui * std::floor((offset + settings.ui / 2) / settings.ui);
    }
    return result;
}

// Slicer margin

std::vector<double> rising_crossings(const Waveform &wave, double level)
{
    std::vector<double> edges;
    for (std::size_t i = 1; i < wave.time.size(); ++i) {
        const double before = wave.value[i - 1];
        const double after = wave.value[i];
        if (!(before < level && after >= level))
            continue;
        const double fraction = (level - before) / (after - before);
        edges.push_back(wave.time[i - 1] + fraction * (wave.time[i] - wave.time[i - 1]));
    }
    return edges;
}

MarginResult margin(const Waveform &data, const Waveform &reference,
                    const std::vector<double> &clock_edges, const Bits &bits,
                    const MarginSettings &settings)
{
    check_bit_window(settings, bits);
    if (!std::isfinite(settings.centre) || !std::isfinite(settings.threshold) ||
        !std::isfinite(settings.aperture))
        throw InputError("the eye centre, threshold and aperture must be finite");
    if (data.time.size() < 2 || reference.time.size() < 2)
        throw InputError("the data and the reference need at least two rows each");
    const double start = std::max(data.time.front(), reference.time.front());
    const double stop = std::min(data.time.back(), reference.time.back());

    MarginResult result;
    result.margin = std::numeric_limits<double>::infinity();
    double first_offset = 0;
    double offset_sum = 0;
    for (const double edge : clock_edges) {
        const double instant = edge + settings.aperture;
        if (instant < start || instant > stop)
            continue;

        // take the bit whose eye centre is nearest
        const double phase = (instant - settings.t0 - settings.centre) / settings.ui;
        const long bit = static_cast<long>(std::floor(phase + 0.5));
        if (bit < settings.from || bit >= settings.to)
            continue;
        double offset = (phase - static_cast<double>(bit)) * settings.ui;

        // signed distance from the decision boundary, positive on the right side
        const double above = data.at(instant) - reference.at(instant) - settings.threshold;
        const bool one = bits[static_cast<std::size_t>(bit)] != 0;
        const double distance = one ? above : -above;
        if (distance < result.margin) {
            result.margin = distance;
            result.worst_bit = bit;
            result.worst_time = instant;
        }
        result.wrong += distance <= 0;
        (one ? result.ones : result.zeros) += 1;

        // unwrap the offsets around the first so a mean near half a UI holds
        if (result.decisions == 0)
            first_offset = offset;
        offset -= settings.ui * std::round((offset - first_offset) / settings.ui);
        offset_sum += offset;
        ++result.decisions;
    }
    if (result.ones < margin_minimum_each || result.zeros < margin_minimum_each)
        throw InputError("the clock edges decide " + std::to_string(result.ones) + " ones and " +
                         std::to_string(result.zeros) + " zeros in the bit window, fewer than " +
                         std::to_string(margin_minimum_each) + " of one value");

    const double mean = offset_sum / static_cast<double>(result.decisions);
    result.sample_offset =
        mean - settings.ui * std::floor((mean + settings.ui / 2) / settings.ui);
    return result;
}

// Code picks

std::vector<CodeRow> code_rows(const Table &table)
{
    if (table.columns.size() != 2)
        throw InputError("a code table needs exactly two columns, code and value");
    std::vector<CodeRow> rows;
    for (std::size_t i = 0; i < table.rows(); ++i) {
        const double code = table.columns[0][i];
        if (code != std::floor(code) || std::fabs(code) > 1e9)
            throw InputError("code " + std::to_string(code) + " is not an integer");
        rows.push_back({static_cast<long>(code), table.columns[1][i]});
    }
    std::sort(rows.begin(), rows.end(),
              [](const CodeRow &a, const CodeRow &b) { return a.code < b.code; });
    for (std::size_t i = 1; i < rows.size(); ++i)
        if (rows[i].code == rows[i - 1].code)
            throw InputError("code " + std::to_string(rows[i].code) + " appears twice");
    return rows;
}

DelayPick pick_delay(const std::vector<CodeRow> &rows, double t0_ps, double ui_ps,
                     long margin_codes)
{
    if (rows.empty())
        throw InputError("empty delay table");
    if (!(ui_ps > 0) || !std::isfinite(t0_ps) || margin_codes < 0)
        throw InputError("the unit interval must be positive, t0 finite and the margin not negative");
    const long size = static_cast<long>(rows.size());

    // keep clear of both ends where the table allows it
    DelayPick pick;
    long first = margin_codes;
    long last = size - 1 - margin_codes;
    if (first > last) {
        first = 0;
        last = size - 1;
        pick.margin_applied = false;
    }

    double best = std::numeric_limits<double>::infinity();
    for (long i = first; i <= last; ++i) {
        double phase = std::fmod(t0_ps + rows[i].value, ui_ps);
        if (phase < 0)
            phase += ui_ps;
        const double distance = std::fabs(phase - ui_ps / 2);
        if (distance < best) {
            best = distance;
            pick.code = rows[i].code;
            pick.phase_ps = phase;
        }
    }
    return pick;
}

VrefPick pick_vref(const std::vector<CodeRow> &rows, double target_mv)
{
    if (rows.empty())
        throw InputError("empty reference table");
    if (!std::isfinite(target_mv))
        throw InputError("the target must be finite");
    VrefPick pick;
    double best = std::numeric_limits<double>::infinity();
    for (const auto &row : rows) {
        const double distance = std::fabs(row.value * 1000 - target_mv);
        if (distance < best) {
            best = distance;
            pick.code = row.code;
            pick.mv = row.value * 1000;
        }
    }
    return pick;
}

// Driver overlap

namespace {

// Integral of a waveform from a to b, trapezoids between its own samples
double integral(const Waveform &wave, double a, double b)
{
    const auto first = std::upper_bound(wave.time.begin(), wave.time.end(), a);
    const auto last = std::lower_bound(wave.time.begin(), wave.time.end(), b);
    double sum = 0;
    double t = a;
    double v = wave.at(a);
    for (auto it = first; it != last; ++it) {
        const std::size_t i = static_cast<std::size_t>(it - wave.time.begin());
        sum += (v + wave.value[i]) / 2 * (wave.time[i] - t);
        t = wave.time[i];
        v = wave.value[i];
    }
    return sum + (v + wave.at(b)) / 2 * (b - t);
}

// Refuse a current that never flows or flows mostly backwards
void check_current(const Waveform &current, double after, const std::string &name)
{
    double lowest = 0;
    double highest = 0;
    for (std::size_t i = 0; i < current.time.size(); ++i) {
        if (current.time[i] < after)
            continue;
        if (!std::isfinite(current.value[i]))
            throw InputError("the " + name + " current is not finite");
        lowest = std::min(lowest, current.value[i]);
        highest = std::max(highest, current.value[i]);
    }
    if (!(highest > 0))
        throw InputError("the " + name + " current never flows in its conducting sense");
    if (-lowest > highest)
        throw InputError("the " + name + " current flows mostly backwards, so its sign is wrong");
}

// Mid level of the pad's swing after the start, refusing a pad that does not switch
double pad_middle(const Waveform &pad, double after)
{
    double high = -std::numeric_limits<double>::infinity();
    double low = std::numeric_limits<double>::infinity();
    for (std::size_t i = 0; i < pad.time.size(); ++i) {
        if (pad.time[i] < after)
            continue;
        high = std::max(high, pad.value[i]);
        low = std::min(low, pad.value[i]);
    }
    if (!(high - low > 0.1))
        throw InputError("the pad does not switch after the start");
    return (high + low) / 2;
}

}  // namespace

OverlapResult overlap(const Waveform &pad, const Waveform &pullup, const Waveform &pulldown,
                      double after, double window)
{
    if (!std::isfinite(after) || !(window > 0))
        throw InputError("overlap needs a finite start and a positive window");
    if (pullup.time != pad.time || pulldown.time != pad.time)
        throw InputError("the pad voltage and the currents must share one time column");
    if (pad.time.size() < 2 || pad.time.back() - after < window)
        throw InputError("the waveform ends before one window after the start");
    check_current(pullup, after, "pull-up");
    check_current(pulldown, after, "pull-down");

    // find the pad's rising edges at its mid level
    std::vector<double> edges;
    for (double edge : rising_crossings(pad, pad_middle(pad, after)))
        if (edge - window / 2 >= after && edge + window / 2 <= pad.time.back())
            edges.push_back(edge);
    if (edges.empty())
        throw InputError("no whole window around a rising pad edge");

    // integrate min(pull-up, pull-down) across each edge
    auto both = [&](double t) {
        return std::min(std::max(pullup.at(t), 0.0), std::max(pulldown.at(t), 0.0));
    };
    OverlapResult worst;
    worst.charge = -1;
    for (double edge : edges) {
        const double start = edge - window / 2;
        const double stop = edge + window / 2;
        std::vector<double> times{start};
        for (double t : pad.time)
            if (t > start && t < stop)
                times.push_back(t);
        times.push_back(stop);
        double charge = 0;
        double peak = 0;
        for (std::size_t i = 1; i < times.size(); ++i) {
            const double before = both(times[i - 1]);
            const double now = both(times[i]);
            charge += (before + now) / 2 * (times[i] - times[i - 1]);
            peak = std::max({peak, before, now});
        }
        if (charge > worst.charge) {
            worst.charge = charge;
            worst.peak = peak;
            worst.edge_time = edge;
        }
    }
    worst.edges = static_cast<long>(edges.size());
    return worst;
}

PredriverResult predriver(const Waveform &pad, const Waveform &supply, double after)
{
    if (!std::isfinite(after))
        throw InputError("the pre-driver charge needs a finite start");
    if (supply.time != pad.time)
        throw InputError("the pad voltage and the pre-driver current must share one time column");
    if (pad.time.size() < 2 || !(pad.time.back() > after) || pad.time.front() > after)
        throw InputError("the waveform does not span the start");
    check_current(supply, after, "pre-driver supply");

    // count the pad transitions at its mid level
    const double middle = pad_middle(pad, after);
    long transitions = 0;
    for (std::size_t i = 1; i < pad.time.size(); ++i) {
        if (pad.time[i] <= after)
            continue;
        const bool was_high = pad.value[i - 1] >= middle;
        const bool is_high = pad.value[i] >= middle;
        if (was_high != is_high)
            ++transitions;
    }
    if (transitions < 2)
        throw InputError("the pad makes fewer than two transitions after the start");

    // charge a pair of transitions and the peak current
    PredriverResult result;
    const double total = integral(supply, after, supply.time.back());
    if (!(total > 0))
        throw InputError("the pre-driver draws no net charge after the start");
    result.charge = 2 * total / static_cast<double>(transitions);
    result.transitions = transitions;
    result.peak = -1;
    for (std::size_t i = 0; i < supply.time.size(); ++i) {
        if (supply.time[i] < after || supply.value[i] <= result.peak)
            continue;
        result.peak = supply.value[i];
        result.peak_time = supply.time[i];
    }
    return result;
}

// Supply energy per bit

EnergyResult slot_energy(const Waveform &current, const Bits &bits, const EnergySettings &settings)
{
    check_bit_window(settings, bits);
    if (!(settings.vdd > 0))
        throw InputError("vdd must be positive");
    if (current.time.size() < 2)
        throw InputError("the supply current needs at least two rows");
    for (double value : current.value)
        if (!std::isfinite(value))
            throw InputError("the supply current is not finite");
    const double start = settings.t0 + static_cast<double>(settings.from) * settings.ui;
    const double stop = settings.t0 + static_cast<double>(settings.to) * settings.ui;
    if (start < current.time.front() || stop > current.time.back()) {
        char text[200];
        std::snprintf(text, sizeof text, "the supply current covers %.4g to %.4g s, not the slots from %.4g to %.4g s",
                      current.time.front(), current.time.back(), start, stop);
        throw InputError(text);
    }

    // charge delivered in each bit's slot, summed apart over zeros and ones
    EnergyResult result;
    double zero_sum = 0;
    double one_sum = 0;
    for (long n = settings.from; n < settings.to; ++n) {
        const double slot = settings.t0 + static_cast<double>(n) * settings.ui;
        const double charge = -integral(current, slot, slot + settings.ui);
        if (bits[static_cast<std::size_t>(n)]) {
            one_sum += charge;
            ++result.ones;
        } else {
            zero_sum += charge;
            ++result.zeros;
        }
    }
    if (result.zeros == 0 || result.ones == 0)
        throw InputError("the bit window holds " + std::to_string(result.zeros) + " zeros and " +
                         std::to_string(result.ones) + " ones, so it cannot weigh them equally");
    result.zero_charge = zero_sum / static_cast<double>(result.zeros);
    result.one_charge = one_sum / static_cast<double>(result.ones);
    if (!(result.zero_charge + result.one_charge > 0))
        throw InputError("the supply takes charge in over the window, so the current's sign is wrong");
    result.zero_density = static_cast<double>(result.zeros) / static_cast<double>(settings.to - settings.from);
    result.energy = settings.vdd * (result.zero_charge + result.one_charge) / 2;
    return result;
}

}  // namespace measure
