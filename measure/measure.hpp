// Lane measurements
#pragma once

#include <cstddef>
#include <cstdint>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// Raised for any input that cannot be measured
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

using Bits = std::vector<std::uint8_t>;

struct Table {
    std::vector<std::string> names;  // empty without a header line
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
    std::size_t column(const std::string &name) const;
};

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;
};

// File readers
std::string read_text(const std::string &path);
std::vector<std::string> split_words(const std::string &line);
bool parse_number(const std::string &token, double &value);  // false unless the whole token is a finite number
Bits parse_bits(const std::string &text, const std::string &source);
Bits read_bits(const std::string &path);
Table parse_table(const std::string &text, const std::string &source);
Table read_table(const std::string &path);
Waveform waveform(const Table &table, std::size_t column);

// Bit compare
struct CompareResult {
    long errors = 0;
    long bits = 0;
    long latency_bits = 0;
    long ones_sent = 0;
    long ones_received = 0;
};

constexpr long default_settle = 8;
constexpr long default_max_latency = 64;
constexpr long minimum_overlap = 100;

CompareResult compare(const Bits &sent, const Bits &received,
                      long settle = default_settle, long max_latency = default_max_latency);

// Deserialiser sampling
struct DeserResult {
    Bits stream;
    long words = 0;
};

DeserResult deserialise(const Table &table, double vdd, double after);

// Bit slots ui apart from t0, of which bits from to to - 1 are measured
struct BitWindow {
    double ui = 0;  // s
    double t0 = 0;  // s
    long from = 0;
    long to = 0;
};

// Refuse a window without a positive unit interval and finite t0, or outside the sent bits
void check_bit_window(const BitWindow &window, const Bits &bits);

// Eye
constexpr long eye_minimum_each = 16;

struct EyeSettings : BitWindow {
    std::optional<double> strobe;
};

struct EyeResult {
    double height = 0;       // V
    double width_ui = 0;
    double threshold = 0;    // V
    double centre = 0;       // s after t0, channel delay included
    long bits = 0;
    std::optional<double> sample_offset;  // s
    bool truncated = false;  // open span reached the end of the phase range
};

constexpr int eye_steps_per_ui = 200;
constexpr int eye_span_ui = 12;

EyeResult eye(const Waveform &wave, const Bits &bits, const EyeSettings &settings);

// Slicer margin
constexpr long margin_minimum_each = 8;

struct MarginSettings : BitWindow {
    double centre = 0;     // s after t0, the eye centre of bit 0
    double threshold = 0;  // V, the slicer decides 1 when data - reference exceeds it
    double aperture = 0;   // s from the clock crossing to the decision
};

struct MarginResult {
    double margin = 0;         // V, negative when a decision is wrong
    double sample_offset = 0;  // s, mean decision instant after the eye centre
    long decisions = 0;
    long ones = 0;
    long zeros = 0;
    long wrong = 0;
    long worst_bit = -1;
    double worst_time = 0;     // s
};

std::vector<double> rising_crossings(const Waveform &wave, double level);

MarginResult margin(const Waveform &data, const Waveform &reference,
                    const std::vector<double> &clock_edges, const Bits &bits,
                    const MarginSettings &settings);

// Code picks
struct CodeRow {
    long code = 0;
    double value = 0;
};

std::vector<CodeRow> code_rows(const Table &table);

struct DelayPick {
    long code = 0;
    double phase_ps = 0;
    bool margin_applied = true;
};

constexpr long default_margin_codes = 8;

DelayPick pick_delay(const std::vector<CodeRow> &rows, double t0_ps, double ui_ps,
                     long margin_codes = default_margin_codes);

struct VrefPick {
    long code = 0;
    double mv = 0;
};

VrefPick pick_vref(const std::vector<CodeRow> &rows, double target_mv);

// Driver overlap
struct OverlapResult {
    double charge = 0;     // C, worst rising edge
    double peak = 0;       // A, largest overlap current of that edge
    double edge_time = 0;  // s, mid-level pad crossing of that edge
    long edges = 0;
};

OverlapResult overlap(const Waveform &pad, const Waveform &pullup, const Waveform &pulldown,
                      double after, double window);

// Pre-driver supply charge and peak
struct PredriverResult {
    double charge = 0;     // C a period of a toggling pin, two pad transitions
    double peak = 0;       // A, largest supply current
    double peak_time = 0;  // s
    long transitions = 0;
};

PredriverResult predriver(const Waveform &pad, const Waveform &supply, double after);

// Supply energy per bit at 50% zero density
// t0 is the start of the slot of bit 0
struct EnergySettings : BitWindow {
    double vdd = 0;  // V
};

struct EnergyResult {
    double energy = 0;       // J per bit, the mean of the zero and one averages times vdd
    double zero_charge = 0;  // C, mean charge of a zero's slot
    double one_charge = 0;   // C, mean charge of a one's slot
    double zero_density = 0;
    long zeros = 0;
    long ones = 0;
};

// current is the supply source's branch current, which is negative while it delivers
EnergyResult slot_energy(const Waveform &current, const Bits &bits, const EnergySettings &settings);

}  // namespace measure
