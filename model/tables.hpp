// Block tables of one corner
#pragma once

#include <map>
#include <string>
#include <vector>

namespace model {

// Response on a uniform time grid, held at its end values outside it
struct Response {
    double first_ps = 0;
    double step_ps = 1;
    std::vector<double> value;

    double last_ps() const { return first_ps + step_ps * static_cast<double>(value.size() - 1); }
    double front() const { return value.front(); }
    double back() const { return value.back(); }
    double at(double t_ps) const;
};

// One value a code, codes 0 to N-1
struct CodeTable {
    std::vector<double> value;

    int codes() const { return static_cast<int>(value.size()); }
    double at(int code) const;
};

// The supply and the ZQ and pull-down tables, all that the ZQ step reads
struct ZqTables {
    std::string source;
    double vdd_v = 0;
    CodeTable zq;
    CodeTable ron;
};

struct CornerTables : ZqTables {
    double ui_ps = 0;
    double t0_rise_ps = 0;
    double t0_fall_ps = 0;
    double insertion_step_rise_ps = 0;
    double insertion_step_fall_ps = 0;
    double noise_mv = 0;
    double jitter_ps = 0;
    double vref_settle_ns = 0;
    double pad_delay_ps = 0;
    int zq_code_bench = 0;

    Response step_rise;
    Response step_fall;
    Response xtalk_low_rise;
    Response xtalk_low_fall;
    Response xtalk_high_rise;
    Response xtalk_high_fall;

    CodeTable delay_rise;
    CodeTable delay_fall;
    CodeTable vref;
    CodeTable trim_rise;
    CodeTable trim_fall;

    double level_low_mv() const { return step_rise.front(); }
    double level_high_mv() const { return step_fall.front(); }

    // Slicer s = 2l + edge sits on the trim table of its own strobe edge
    const CodeTable &trim(int slicer) const { return slicer % 2 ? trim_fall : trim_rise; }
};

constexpr int delay_codes = 256;
constexpr int six_bit_codes = 64;
constexpr int trim_zero_code = 32;
constexpr double response_grid_ps = 1.0;
constexpr double largest_table_step_ps = 5.0;
constexpr double span_before_ui = 3.0;
constexpr double span_after_ui = 8.0;

// The logic's strobe delay carries the insertion step in bit 8 above the 8-bit code
constexpr int insertion_step_bit = 1 << 8;
constexpr int delay_values = 2 * delay_codes;

// Readers, which throw measure::InputError on a missing, short or garbled file
std::map<std::string, double> parse_figures(const std::string &text, const std::string &source);
std::map<std::string, double> read_figures(const std::string &path);
Response read_response(const std::string &path, double ui_ps);
CodeTable read_code_table(const std::string &path, int codes);
CornerTables read_tables(const std::string &folder);

// The ZQ step's tables of a folder, which it reads before the other tables are measured
ZqTables read_zq_tables(const std::string &folder);

// Corner figures by name, shared by the table folder and the typed figures
double find_figure(const std::map<std::string, double> &figures, const std::string &name,
                   const std::string &source);
void set_corner_figures(CornerTables &tables, const std::map<std::string, double> &figures,
                        const std::string &source);

// Resample (t, v) points onto the model's grid
Response resample(const std::vector<double> &time_ps, const std::vector<double> &value,
                  const std::string &source);

// Write a corner's tables in the readers' format
void write_tables(const CornerTables &tables, const std::string &folder);

// Check a set of tables built in memory
void check_zq_tables(const ZqTables &tables);
void check_tables(const CornerTables &tables);

}  // namespace model
