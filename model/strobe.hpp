// Strobe and delay
#pragma once

#include "tables.hpp"

#include <cstdint>
#include <random>

namespace model {

enum class Edge { rise, fall };

// Delay of one edge from the code table, plus the insertion step when bit 8 is set
double strobe_delay_ps(const CornerTables &tables, Edge edge, int delay);

// Slicer clock instants of the delayed strobe
class Strobe {
public:
    Strobe(const CornerTables &tables, std::uint64_t seed);

    // Delay as the logic gives it, insertion step and code
    void set_code(int delay);
    int code() const { return code_; }
    void set_jitter(bool on) { jitter_on_ = on; }
    void set_shift(double shift_ps) { shift_ps_ = shift_ps; }

    // Noiseless instant of edge m (rising edges on even boundaries 2m, falling on 2m+1)
    double nominal(long m, Edge edge) const;
    double nominal(long m, Edge edge, int delay) const;

    // The same with a fresh jitter draw
    double instant(long m, Edge edge);

private:
    const CornerTables &tables_;
    int code_ = 0;
    bool jitter_on_ = true;
    double shift_ps_ = 0;
    std::mt19937_64 random_;
    std::normal_distribution<double> jitter_;
};

}  // namespace model
