// Reference, slicers and ZQ comparator
#include "slicer.hpp"

#include <cmath>

namespace model {

Reference::Reference(const CornerTables &tables) : tables_(tables), from_mv_(tables.vref.at(0))
{
    // settle a full-range step to half a code in vref_settle_ns
    const double range = std::fabs(tables.vref.at(six_bit_codes - 1) - tables.vref.at(0));
    const double half_code = range / (2.0 * (six_bit_codes - 1));
    tau_ps_ = tables.vref_settle_ns * 1e3 / std::log(range / half_code);
}

void Reference::set_code(int code, double t_ps)
{
    if (code == code_)
        return;
    from_mv_ = at(t_ps);
    code_ = code;
    changed_ps_ = t_ps;
}

double Reference::at(double t_ps) const
{
    const double target = tables_.vref.at(code_);
    const double elapsed = t_ps - changed_ps_;
    if (tau_ps_ <= 0 || elapsed > 50 * tau_ps_)
        return target;
    return target + (from_mv_ - target) * std::exp(-std::max(0.0, elapsed) / tau_ps_);
}

std::vector<double> slicer_offsets(const CornerTables &tables, int lanes, std::uint64_t seed)
{
    std::mt19937_64 random(seed);
    std::normal_distribution<double> draw(0.0, slicer_offset_sigma_mv);
    std::vector<double> offsets(static_cast<std::size_t>(2 * lanes));
    for (auto &offset : offsets)
        offset = draw(random);

    // lane 0 carries the transistor slicers' own offsets, so its trim codes suit the transistor lane
    offsets[0] = tables.trim(0).at(trim_zero_code);
    offsets[1] = tables.trim(1).at(trim_zero_code);
    return offsets;
}

double slicer_threshold(const CornerTables &tables, int slicer, double offset_mv, int trim_code)
{
    const CodeTable &trim = tables.trim(slicer);
    return trim.at(trim_code) - trim.at(trim_zero_code) + offset_mv;
}

Slicers::Slicers(const CornerTables &tables, std::vector<double> offsets, std::uint64_t seed)
    : tables_(tables), offsets_(std::move(offsets)), random_(seed),
      noise_(0.0, tables.noise_mv > 0 ? tables.noise_mv : 1.0)
{
}

int Slicers::decide(int slicer, double input_mv, double vref_mv, int trim_code, bool cal,
                    double *noisy_mv)
{
    // cal ties both inputs to the reference
    const double difference = cal ? 0.0 : input_mv - vref_mv;
    const double noise = noise_on_ && tables_.noise_mv > 0 ? noise_(random_) : 0.0;
    if (noisy_mv)
        *noisy_mv = input_mv - noise;
    const double threshold = slicer_threshold(tables_, slicer, offsets_[static_cast<std::size_t>(slicer)], trim_code);
    return difference - noise > threshold ? 1 : 0;
}

ZqComparator::ZqComparator(const ZqTables &tables, std::uint64_t seed) : tables_(&tables)
{
    std::mt19937_64 random(seed);
    std::normal_distribution<double> draw(0.0, zq_offset_sigma_mv);
    offset_mv_ = draw(random);
}

int ZqComparator::decide(int code, int swap) const
{
    // an open pin falls to VSS through the replica leg, a shorted resistor holds it at VDDQ
    double difference = tables_->zq.at(code);
    if (pin_ == ZqPin::open)
        difference = -tables_->vdd_v * 1e3 / 2;
    else if (pin_ == ZqPin::shorted)
        difference = tables_->vdd_v * 1e3 / 2;

    // swap exchanges the comparator's inputs, while its own offset stays put
    const double input = swap ? -difference : difference;
    return input + offset_mv_ > 0 ? 1 : 0;
}

}  // namespace model
