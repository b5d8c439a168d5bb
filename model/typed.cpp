// Tables from typed figures
#include "typed.hpp"

#include "measure.hpp"

#include <cmath>

namespace model {

namespace {

// Sample a shape of the time since the delay over the whole span of a response
template <typename Shape>
Response sampled(double delay_ps, double ui_ps, Shape shape)
{
    Response response;
    response.first_ps = -span_before_ui * ui_ps;
    response.step_ps = response_grid_ps;
    const auto points = static_cast<std::size_t>((span_before_ui + span_after_ui) * ui_ps / response_grid_ps) + 1;
    for (std::size_t k = 0; k < points; ++k) {
        const double t = response.first_ps + response_grid_ps * static_cast<double>(k) - delay_ps;
        response.value.push_back(shape(t));
    }
    return response;
}

Response edge(double from_mv, double to_mv, double delay_ps, double tau_ps, double ui_ps)
{
    return sampled(delay_ps, ui_ps, [&](double t) {
        const double settled = t <= 0 ? 0.0 : 1.0 - std::exp(-t / tau_ps);
        return from_mv + (to_mv - from_mv) * settled;
    });
}

// Coupling through mutual C and L gives a pulse on the victim that returns to zero
Response pulse(double peak_mv, double delay_ps, double tau_ps, double ui_ps)
{
    return sampled(delay_ps, ui_ps, [&](double t) {
        const double shape = t <= 0 ? 0.0 : t / tau_ps * std::exp(1.0 - t / tau_ps);
        return peak_mv * shape;
    });
}

}  // namespace

CornerTables tables_from_figures(const std::map<std::string, double> &figures, const std::string &source)
{
    const auto figure = [&](const char *name) { return find_figure(figures, name, source); };

    CornerTables tables;
    tables.source = source;
    set_corner_figures(tables, figures, source);
    tables.zq_code_bench = static_cast<int>(std::lround(figure("zq_code")));

    const double low = figure("level_low_mv");
    const double high = figure("level_high_mv");
    const double delay = figure("channel_delay_ps");
    const double ui = tables.ui_ps;
    if (!(ui > 0) || !(figure("rise_tau_ps") > 0) || !(figure("fall_tau_ps") > 0) ||
        !(figure("xtalk_tau_ps") > 0) || !(figure("tap_ps") > 0))
        throw measure::InputError(source + ": time figures must be positive");

    // edges and crosstalk
    tables.step_rise = edge(low, high, delay, figure("rise_tau_ps"), ui);
    tables.step_fall = edge(high, low, delay, figure("fall_tau_ps"), ui);
    const double xtalk = figure("xtalk_mv");
    const double xtalk_tau = figure("xtalk_tau_ps");
    tables.xtalk_low_rise = pulse(xtalk, delay, xtalk_tau, ui);
    tables.xtalk_low_fall = pulse(-xtalk, delay, xtalk_tau, ui);
    tables.xtalk_high_rise = pulse(xtalk, delay, xtalk_tau, ui);
    tables.xtalk_high_fall = pulse(-xtalk, delay, xtalk_tau, ui);

    // eight equal fine steps a tap, both edges alike
    const double tap = figure("tap_ps");
    for (int code = 0; code < delay_codes; ++code) {
        tables.delay_rise.value.push_back(tap * code / 8.0);
        tables.delay_fall.value.push_back(tap * code / 8.0);
    }

    // six-bit tables
    const double vdd_mv = tables.vdd_v * 1e3;
    const double vref_low = figure("vref_low_pct") / 100 * vdd_mv;
    const double vref_high = figure("vref_high_pct") / 100 * vdd_mv;
    const double trim_step = figure("trim_step_mv");
    const double offset_rise = figure("slicer_offset_rise_mv");
    const double offset_fall = figure("slicer_offset_fall_mv");
    const double zq_slope = figure("zq_slope_mv");
    const double zq_code = figure("zq_code");
    const double ron = figure("ron_ohm");
    for (int code = 0; code < six_bit_codes; ++code) {
        tables.vref.value.push_back(vref_low + (vref_high - vref_low) * code / (six_bit_codes - 1.0));
        tables.trim_rise.value.push_back(offset_rise + trim_step * (code - trim_zero_code));
        tables.trim_fall.value.push_back(offset_fall + trim_step * (code - trim_zero_code));

        // the comparator input falls as the replica leg strengthens; half a code puts zero between codes
        tables.zq.value.push_back(zq_slope * (zq_code + 0.5 - code));
        tables.ron.value.push_back(ron * (0.6 + 0.9 * (zq_code + 0.5) / 63) / (0.6 + 0.9 * code / 63.0));
    }

    check_tables(tables);
    return tables;
}

CornerTables read_typed_figures(const std::string &path)
{
    return tables_from_figures(read_figures(path), path);
}

}  // namespace model
