// Noiseless lane waveform
#include "wave.hpp"

#include "channel.hpp"

#include <fstream>

namespace model {

long write_wave(const CornerTables &tables, const measure::Bits &victim, const measure::Bits &left,
                const measure::Bits &right, double step_ps, const std::string &path)
{
    if (!(step_ps > 0))
        throw measure::InputError("the wave step must be positive");

    // lane 1 of three, with the two streams beside it and nothing beyond them
    Channel channel(tables, 3, 0);
    channel.quiet_outer(true);
    const auto load = [&](int lane, const measure::Bits &bits) {
        for (std::size_t n = 0; n < bits.size(); ++n)
            channel.set_bit(lane, static_cast<long>(n), bits[n]);
    };
    load(0, left);
    load(1, victim);
    load(2, right);

    std::ofstream out(path);
    if (!out)
        throw measure::InputError("cannot write " + path);
    out << "time v(rx_dq)\n";
    out.precision(10);
    const double end = static_cast<double>(victim.size()) * tables.ui_ps;
    long points = 0;
    for (long k = 0;; ++k) {
        const double t = static_cast<double>(k) * step_ps;
        if (t > end)
            break;
        out << t * 1e-12 << " " << channel.sample(1, t) * 1e-3 << "\n";
        ++points;
    }
    if (!out)
        throw measure::InputError("cannot write " + path);
    return points;
}

}  // namespace model
