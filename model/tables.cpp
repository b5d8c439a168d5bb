// Block tables of one corner
#include "tables.hpp"

#include "measure.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <tuple>
#include <utility>

namespace model {

using measure::InputError;

namespace {

std::string in_folder(const std::string &folder, const char *name)
{
    return (std::filesystem::path(folder) / name).string();
}

}  // namespace

double Response::at(double t_ps) const
{
    const double position = (t_ps - first_ps) / step_ps;
    if (position <= 0)
        return value.front();
    const double last = static_cast<double>(value.size() - 1);
    if (position >= last)
        return value.back();
    const auto index = static_cast<std::size_t>(position);
    const double fraction = position - static_cast<double>(index);
    return value[index] + (value[index + 1] - value[index]) * fraction;
}

double CodeTable::at(int code) const
{
    if (code < 0 || code >= codes())
        throw InputError("code " + std::to_string(code) + " is outside the table");
    return value[static_cast<std::size_t>(code)];
}

std::map<std::string, double> parse_figures(const std::string &text, const std::string &source)
{
    std::map<std::string, double> figures;
    std::istringstream stream(text);
    std::string line;
    long number = 0;
    bool header_allowed = true;
    while (std::getline(stream, line)) {
        ++number;
        const auto tokens = measure::split_words(line);
        if (tokens.empty() || tokens[0][0] == '#')
            continue;

        // take name value rows, and one header line of two names
        const std::string where = source + ":" + std::to_string(number);
        if (tokens.size() != 2)
            throw InputError(where + ": expected a name and a value in '" + line + "'");
        double value = 0;
        if (!measure::parse_number(tokens[1], value)) {
            if (!header_allowed)
                throw InputError(where + ": cannot parse '" + line + "'");
            header_allowed = false;
            continue;
        }
        header_allowed = false;
        if (!figures.emplace(tokens[0], value).second)
            throw InputError(where + ": " + tokens[0] + " is given twice");
    }
    if (figures.empty())
        throw InputError(source + ": no figures");
    return figures;
}

std::map<std::string, double> read_figures(const std::string &path)
{
    return parse_figures(measure::read_text(path), path);
}

Response resample(const std::vector<double> &time_ps, const std::vector<double> &value,
                  const std::string &source)
{
    if (time_ps.size() < 2 || time_ps.size() != value.size())
        throw InputError(source + ": a response needs at least two points");
    for (std::size_t i = 1; i < time_ps.size(); ++i) {
        const double step = time_ps[i] - time_ps[i - 1];
        if (!(step > 0))
            throw InputError(source + ": time does not advance at row " + std::to_string(i + 1));
        if (step > largest_table_step_ps + 1e-6)
            throw InputError(source + ": a time step of " + std::to_string(step) +
                             " ps exceeds " + std::to_string(largest_table_step_ps) + " ps");
    }

    Response response;
    response.first_ps = std::ceil(time_ps.front() / response_grid_ps) * response_grid_ps;
    response.step_ps = response_grid_ps;
    const auto points = static_cast<std::size_t>(
        std::floor((time_ps.back() - response.first_ps) / response_grid_ps)) + 1;
    response.value.resize(points);
    std::size_t i = 1;
    for (std::size_t k = 0; k < points; ++k) {
        const double t = response.first_ps + response_grid_ps * static_cast<double>(k);
        while (i + 1 < time_ps.size() && time_ps[i] < t)
            ++i;
        const double fraction = (t - time_ps[i - 1]) / (time_ps[i] - time_ps[i - 1]);
        response.value[k] = value[i - 1] + (value[i] - value[i - 1]) * std::min(1.0, std::max(0.0, fraction));
    }
    return response;
}

Response read_response(const std::string &path, double ui_ps)
{
    const measure::Table table = measure::read_table(path);
    if (table.columns.size() != 2)
        throw InputError(path + ": expected the two columns t_ps and a voltage");
    Response response = resample(table.columns[0], table.columns[1], path);

    // the superposition needs the whole response around the edge
    if (table.columns[0].front() > -span_before_ui * ui_ps + largest_table_step_ps ||
        table.columns[0].back() < span_after_ui * ui_ps - largest_table_step_ps)
        throw InputError(path + ": the response must span 3 UI before and 8 UI after the edge");
    return response;
}

CodeTable read_code_table(const std::string &path, int codes)
{
    const measure::Table table = measure::read_table(path);
    if (table.columns.size() != 2)
        throw InputError(path + ": expected the two columns code and value");
    if (table.rows() != static_cast<std::size_t>(codes))
        throw InputError(path + ": " + std::to_string(table.rows()) + " rows, expected " +
                         std::to_string(codes));
    CodeTable result;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (table.columns[0][row] != static_cast<double>(row))
            throw InputError(path + ": row " + std::to_string(row + 1) + " is not code " +
                             std::to_string(row));
        result.value.push_back(table.columns[1][row]);
    }
    return result;
}

void check_zq_tables(const ZqTables &tables)
{
    if (!(tables.vdd_v > 0))
        throw InputError(tables.source + ": vdd_v must be positive");
    for (const CodeTable *table : {&tables.zq, &tables.ron})
        if (table->codes() != six_bit_codes)
            throw InputError(tables.source + ": a 6-bit table needs 64 codes");
}

void check_tables(const CornerTables &tables)
{
    check_zq_tables(tables);
    const std::string &where = tables.source;
    if (!(tables.ui_ps > 0))
        throw InputError(where + ": ui_ps must be positive");
    if (tables.noise_mv < 0 || tables.jitter_ps < 0 || tables.vref_settle_ns < 0)
        throw InputError(where + ": noise, jitter and settling must not be negative");
    if (!(tables.insertion_step_rise_ps > 0) || !(tables.insertion_step_fall_ps > 0))
        throw InputError(where + ": insertion_step_rise_ps and insertion_step_fall_ps must be positive");
    if (tables.zq_code_bench < 0 || tables.zq_code_bench >= six_bit_codes)
        throw InputError(where + ": zq_code_bench is not a 6-bit code");
    if (!(tables.level_high_mv() > tables.level_low_mv()))
        throw InputError(where + ": the rising step must start below the falling one");
    if (tables.delay_rise.codes() != delay_codes || tables.delay_fall.codes() != delay_codes)
        throw InputError(where + ": the delay tables need 256 codes");
    for (const CodeTable *table : {&tables.vref, &tables.trim_rise, &tables.trim_fall})
        if (table->codes() != six_bit_codes)
            throw InputError(where + ": a 6-bit table needs 64 codes");
}

double find_figure(const std::map<std::string, double> &figures, const std::string &name,
                   const std::string &source)
{
    const auto found = figures.find(name);
    if (found == figures.end())
        throw InputError(source + ": no figure " + name);
    return found->second;
}

// The ZQ code is left to the caller, as the two sources name it differently
void set_corner_figures(CornerTables &tables, const std::map<std::string, double> &figures,
                        const std::string &source)
{
    const auto figure = [&](const char *name) { return find_figure(figures, name, source); };
    tables.vdd_v = figure("vdd_v");
    tables.ui_ps = figure("ui_ps");
    tables.t0_rise_ps = figure("t0_rise_ps");
    tables.t0_fall_ps = figure("t0_fall_ps");
    tables.insertion_step_rise_ps = figure("insertion_step_rise_ps");
    tables.insertion_step_fall_ps = figure("insertion_step_fall_ps");
    tables.noise_mv = figure("noise_mv");
    tables.jitter_ps = figure("jitter_ps");
    tables.vref_settle_ns = figure("vref_settle_ns");
    tables.pad_delay_ps = figure("pad_delay_ps");
}

ZqTables read_zq_tables(const std::string &folder)
{
    if (!std::filesystem::is_directory(folder))
        throw InputError("no table folder " + folder);
    const std::string corner = in_folder(folder, "corner.txt");

    ZqTables tables;
    tables.source = folder;
    tables.vdd_v = find_figure(read_figures(corner), "vdd_v", corner);
    tables.zq = read_code_table(in_folder(folder, "zq.txt"), six_bit_codes);
    tables.ron = read_code_table(in_folder(folder, "ron.txt"), six_bit_codes);
    check_zq_tables(tables);
    return tables;
}

CornerTables read_tables(const std::string &folder)
{
    CornerTables tables;
    static_cast<ZqTables &>(tables) = read_zq_tables(folder);
    const auto path = [&](const char *name) { return in_folder(folder, name); };
    const std::string corner = path("corner.txt");
    const auto figures = read_figures(corner);
    set_corner_figures(tables, figures, corner);
    tables.zq_code_bench = static_cast<int>(std::lround(find_figure(figures, "zq_code_bench", corner)));

    const double ui = tables.ui_ps > 0 ? tables.ui_ps : 1;
    tables.step_rise = read_response(path("step_rise.txt"), ui);
    tables.step_fall = read_response(path("step_fall.txt"), ui);
    tables.xtalk_low_rise = read_response(path("xtalk_low_rise.txt"), ui);
    tables.xtalk_low_fall = read_response(path("xtalk_low_fall.txt"), ui);
    tables.xtalk_high_rise = read_response(path("xtalk_high_rise.txt"), ui);
    tables.xtalk_high_fall = read_response(path("xtalk_high_fall.txt"), ui);

    tables.delay_rise = read_code_table(path("delay_rise.txt"), delay_codes);
    tables.delay_fall = read_code_table(path("delay_fall.txt"), delay_codes);
    tables.vref = read_code_table(path("vref.txt"), six_bit_codes);
    tables.trim_rise = read_code_table(path("trim_rise.txt"), six_bit_codes);
    tables.trim_fall = read_code_table(path("trim_fall.txt"), six_bit_codes);

    check_tables(tables);
    return tables;
}

void write_tables(const CornerTables &tables, const std::string &folder)
{
    std::filesystem::create_directories(folder);
    const auto open = [&](const char *name) {
        const std::string path = in_folder(folder, name);
        std::ofstream file(path);
        if (!file)
            throw InputError("cannot write " + path);
        file.precision(9);
        return file;
    };

    // corner figures
    {
        auto file = open("corner.txt");
        file << "name value\n"
             << "vdd_v " << tables.vdd_v << "\n"
             << "ui_ps " << tables.ui_ps << "\n"
             << "t0_rise_ps " << tables.t0_rise_ps << "\n"
             << "t0_fall_ps " << tables.t0_fall_ps << "\n"
             << "insertion_step_rise_ps " << tables.insertion_step_rise_ps << "\n"
             << "insertion_step_fall_ps " << tables.insertion_step_fall_ps << "\n"
             << "noise_mv " << tables.noise_mv << "\n"
             << "jitter_ps " << tables.jitter_ps << "\n"
             << "vref_settle_ns " << tables.vref_settle_ns << "\n"
             << "pad_delay_ps " << tables.pad_delay_ps << "\n"
             << "zq_code_bench " << tables.zq_code_bench << "\n";
    }

    // responses on their own grid
    const std::pair<const char *, const Response *> responses[] = {
        {"step_rise.txt", &tables.step_rise}, {"step_fall.txt", &tables.step_fall},
        {"xtalk_low_rise.txt", &tables.xtalk_low_rise}, {"xtalk_low_fall.txt", &tables.xtalk_low_fall},
        {"xtalk_high_rise.txt", &tables.xtalk_high_rise}, {"xtalk_high_fall.txt", &tables.xtalk_high_fall}};
    for (const auto &[name, response] : responses) {
        auto file = open(name);
        file << (std::string(name).rfind("step", 0) == 0 ? "t_ps v_mv\n" : "t_ps dv_mv\n");
        for (std::size_t k = 0; k < response->value.size(); ++k)
            file << response->first_ps + response->step_ps * static_cast<double>(k) << " "
                 << response->value[k] << "\n";
    }

    // code tables
    const std::tuple<const char *, const char *, const CodeTable *> codes[] = {
        {"delay_rise.txt", "ps", &tables.delay_rise}, {"delay_fall.txt", "ps", &tables.delay_fall},
        {"vref.txt", "mv", &tables.vref}, {"trim_rise.txt", "mv", &tables.trim_rise},
        {"trim_fall.txt", "mv", &tables.trim_fall},
        {"zq.txt", "mv", &tables.zq}, {"ron.txt", "ohm", &tables.ron}};
    for (const auto &[name, unit, table] : codes) {
        auto file = open(name);
        file << "code " << unit << "\n";
        for (int code = 0; code < table->codes(); ++code)
            file << code << " " << table->at(code) << "\n";
    }
}

}  // namespace model
