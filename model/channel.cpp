// Transmitter and channel
#include "channel.hpp"

#include "measure.hpp"
#include "prbs31.hpp"

#include <cmath>

namespace model {

double crossing_time(const Response &step)
{
    const double half = (step.front() + step.back()) / 2;
    const bool rising = step.back() > step.front();
    for (std::size_t k = 1; k < step.value.size(); ++k) {
        const double before = step.value[k - 1];
        const double after = step.value[k];
        if (rising ? (before < half && after >= half) : (before > half && after <= half))
            return step.first_ps + step.step_ps * (static_cast<double>(k - 1) + (half - before) / (after - before));
    }
    throw measure::InputError("the step response never crosses its midpoint");
}

double settling_time(const Response &response)
{
    std::size_t last = 0;
    for (std::size_t k = 0; k < response.value.size(); ++k)
        if (std::fabs(response.value[k] - response.back()) > settled_within_mv)
            last = k;
    return response.first_ps + response.step_ps * static_cast<double>(last + 1);
}

Channel::Channel(const CornerTables &tables, int lanes, std::uint64_t aggressor_start)
    : tables_(tables), lanes_(lanes), bits_(static_cast<std::size_t>(lanes + 2)),
      stuck_(static_cast<std::size_t>(lanes), Stuck::none)
{
    // look back only as far as the slowest response takes to settle
    double longest = 0;
    for (const Response *response : {&tables.step_rise, &tables.step_fall, &tables.xtalk_low_rise,
                                     &tables.xtalk_low_fall, &tables.xtalk_high_rise, &tables.xtalk_high_fall})
        longest = std::max(longest, settling_time(*response));
    window_bits_ = static_cast<long>(std::ceil(longest / tables.ui_ps)) + 1;
    crossing_ps_ = (crossing_time(tables.step_rise) + crossing_time(tables.step_fall)) / 2;

    // outer aggressors run sub-sequences 8 and 9, beyond the byte's eight lanes
    left_ = std::make_unique<prbs::Prbs31>();
    left_->jump(prbs::lane_index(aggressor_start, 8));
    right_ = std::make_unique<prbs::Prbs31>();
    right_->jump(prbs::lane_index(aggressor_start, 9));
}

Channel::~Channel() = default;

void Channel::set_bit(int lane, long index, int bit)
{
    auto &bits = bits_[static_cast<std::size_t>(lane + 1)];
    if (index < 0)
        return;
    if (static_cast<std::size_t>(index) >= bits.size())
        bits.resize(static_cast<std::size_t>(index) + 1, bits.empty() ? 0 : bits.back());
    bits[static_cast<std::size_t>(index)] = static_cast<std::uint8_t>(bit != 0);
}

void Channel::stick(int lane, Stuck stuck)
{
    stuck_[static_cast<std::size_t>(lane)] = stuck;
}

int Channel::conductor_bit(int conductor, long index) const
{
    const auto &bits = bits_[static_cast<std::size_t>(conductor)];
    if (bits.empty())
        return 0;
    if (index < 0)
        return bits.front();
    if (static_cast<std::size_t>(index) >= bits.size())
        return bits.back();
    return bits[static_cast<std::size_t>(index)];
}

void Channel::extend_outer(long index)
{
    auto &left = bits_.front();
    auto &right = bits_.back();
    while (static_cast<long>(left.size()) <= index) {
        left.push_back(static_cast<std::uint8_t>(left_->next()));
        right.push_back(static_cast<std::uint8_t>(right_->next()));
    }
}

long Channel::bit_at(double t_ps) const
{
    return static_cast<long>(std::floor((t_ps - crossing_ps_) / tables_.ui_ps));
}

double Channel::sample(int lane, double t_ps)
{
    const Stuck stuck = stuck_[static_cast<std::size_t>(lane)];
    if (stuck == Stuck::low)
        return tables_.level_low_mv();
    if (stuck == Stuck::high)
        return tables_.level_high_mv();

    const double ui = tables_.ui_ps;
    const int victim = lane + 1;
    const long last = static_cast<long>(std::floor(t_ps / ui));
    const long first = last - window_bits_;
    if (!quiet_outer_)
        extend_outer(last);

    // start from the settled level, then add each edge of the victim
    const double low = tables_.level_low_mv();
    const double high = tables_.level_high_mv();
    double y = conductor_bit(victim, first) ? high : low;
    for (long k = first + 1; k <= last; ++k) {
        const int now = conductor_bit(victim, k);
        if (now == conductor_bit(victim, k - 1))
            continue;
        const double tau = t_ps - static_cast<double>(k) * ui;
        y += now ? tables_.step_rise.at(tau) - low : tables_.step_fall.at(tau) - high;
    }

    // add each neighbour's edges, picked by the victim's bit at that edge
    for (const int neighbour : {victim - 1, victim + 1}) {
        const bool outer = neighbour == 0 || neighbour == lanes_ + 1;
        if (outer && quiet_outer_)
            continue;
        for (long k = first + 1; k <= last; ++k) {
            const int now = conductor_bit(neighbour, k);
            if (now == conductor_bit(neighbour, k - 1))
                continue;
            const double tau = t_ps - static_cast<double>(k) * ui;
            const Response *response;
            if (conductor_bit(victim, k))
                response = now ? &tables_.xtalk_high_rise : &tables_.xtalk_high_fall;
            else
                response = now ? &tables_.xtalk_low_rise : &tables_.xtalk_low_fall;
            y += response->at(tau) - response->front();
        }
    }
    return y;
}

}  // namespace model
