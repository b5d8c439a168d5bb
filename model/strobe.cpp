// Strobe and delay
#include "strobe.hpp"

#include "measure.hpp"

namespace model {

Strobe::Strobe(const CornerTables &tables, std::uint64_t seed)
    : tables_(tables), random_(seed), jitter_(0.0, tables.jitter_ps > 0 ? tables.jitter_ps : 1.0)
{
}

void Strobe::set_code(int code)
{
    if (code < 0 || code >= delay_codes)
        throw measure::InputError("delay code " + std::to_string(code) + " is out of range");
    code_ = code;
}

double Strobe::nominal(long m, Edge edge, int code) const
{
    const double ui = tables_.ui_ps;
    if (edge == Edge::rise)
        return static_cast<double>(2 * m) * ui + tables_.t0_rise_ps + shift_ps_ + tables_.delay_rise.at(code);
    return static_cast<double>(2 * m + 1) * ui + tables_.t0_fall_ps + shift_ps_ + tables_.delay_fall.at(code);
}

double Strobe::nominal(long m, Edge edge) const
{
    return nominal(m, edge, code_);
}

double Strobe::instant(long m, Edge edge)
{
    const double t = nominal(m, edge);
    if (!jitter_on_ || tables_.jitter_ps <= 0)
        return t;
    return t + jitter_(random_);
}

}  // namespace model
