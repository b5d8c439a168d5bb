// Strobe and delay
#include "strobe.hpp"

#include "measure.hpp"

namespace model {

Strobe::Strobe(const CornerTables &tables, std::uint64_t seed)
    : tables_(tables), random_(seed), jitter_(0.0, tables.jitter_ps > 0 ? tables.jitter_ps : 1.0)
{
}

double strobe_delay_ps(const CornerTables &tables, Edge edge, int delay)
{
    if (delay < 0 || delay >= delay_values)
        throw measure::InputError("delay " + std::to_string(delay) + " is out of range");
    const int code = delay % delay_codes;
    const bool step = (delay & insertion_step_bit) != 0;
    if (edge == Edge::rise)
        return tables.delay_rise.at(code) + (step ? tables.insertion_step_rise_ps : 0.0);
    return tables.delay_fall.at(code) + (step ? tables.insertion_step_fall_ps : 0.0);
}

void Strobe::set_code(int delay)
{
    if (delay < 0 || delay >= delay_values)
        throw measure::InputError("delay " + std::to_string(delay) + " is out of range");
    code_ = delay;
}

double Strobe::nominal(long m, Edge edge, int delay) const
{
    const double ui = tables_.ui_ps;
    if (edge == Edge::rise)
        return static_cast<double>(2 * m) * ui + tables_.t0_rise_ps + shift_ps_ + strobe_delay_ps(tables_, edge, delay);
    return static_cast<double>(2 * m + 1) * ui + tables_.t0_fall_ps + shift_ps_ + strobe_delay_ps(tables_, edge, delay);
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
