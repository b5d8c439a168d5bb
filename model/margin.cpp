// Margin estimate at a bit error rate
#include "margin.hpp"

#include "channel.hpp"
#include "prbs31.hpp"
#include "strobe.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

MarginResult margin_width(const CornerTables &tables, int delay, int vref_code,
                          const std::vector<double> &thresholds_mv, double q, long bits)
{
    constexpr int lanes = 8;
    constexpr double step_ps = 5;
    const double ui = tables.ui_ps;

    // PRBS31 on every lane, each its own sub-sequence
    Channel channel(tables, lanes, prbs::pin_start);
    for (int lane = 0; lane < lanes; ++lane) {
        prbs::Prbs31 generator;
        generator.jump(prbs::lane_index(prbs::pin_start, static_cast<std::uint64_t>(lane)));
        for (long n = 0; n < bits; ++n)
            channel.set_bit(lane, n, generator.next());
    }

    Strobe strobe(tables, 1);
    strobe.set_jitter(false);
    strobe.set_code(delay);
    const double vref = tables.vref.at(vref_code);
    const int steps = static_cast<int>(ui / step_ps);

    MarginResult result;
    result.width_ui = std::numeric_limits<double>::infinity();
    for (int lane = 0; lane < lanes; ++lane) {
        for (const Edge edge : {Edge::rise, Edge::fall}) {
            const double threshold = vref + thresholds_mv[static_cast<std::size_t>(2 * lane + (edge == Edge::fall))];

            // worst vertical margin of the bit sampled at the trained instant, offset by up to one UI either side
            std::vector<double> margin(static_cast<std::size_t>(2 * steps + 1));
            for (int k = -steps; k <= steps; ++k) {
                double worst = std::numeric_limits<double>::infinity();
                for (long m = 20; 2 * m + 2 < bits - 20; ++m) {
                    const double trained = strobe.nominal(m, edge);
                    const long sent = channel.bit_at(trained);
                    const double y = channel.sample(lane, trained + k * step_ps);
                    worst = std::min(worst, channel.bit(lane, sent) ? y - threshold : threshold - y);
                }
                margin[static_cast<std::size_t>(k + steps)] = worst;
            }

            // pass where q noise sigmas fit at every instant within q jitter sigmas
            const int reach = static_cast<int>(std::ceil(q * tables.jitter_ps / step_ps));
            const auto passes = [&](int k) {
                for (int j = k - reach; j <= k + reach; ++j)
                    if (j < -steps || j > steps || margin[static_cast<std::size_t>(j + steps)] < q * tables.noise_mv)
                        return false;
                return true;
            };
            int low = 0;
            int high = 0;
            if (passes(0)) {
                while (low - 1 >= -steps && passes(low - 1))
                    --low;
                while (high + 1 <= steps && passes(high + 1))
                    ++high;
            }
            const double width = passes(0) ? (high - low) * step_ps / ui : 0.0;
            if (width < result.width_ui) {
                result.width_ui = width;
                result.worst_lane = lane;
            }
        }
    }
    return result;
}

}  // namespace model
