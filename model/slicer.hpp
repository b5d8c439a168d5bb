// Reference, slicers and ZQ comparator
#pragma once

#include "tables.hpp"

#include <cstdint>
#include <random>
#include <vector>

namespace model {

// Offset sigma of the slicer from sixteen mismatch samples at tt, in the review of the
// first transistor lane (design review R3-3)
constexpr double slicer_offset_sigma_mv = 10.8;

// Untrimmed slicer-sized pair of the architecture's ZQ comparator budget
constexpr double zq_offset_sigma_mv = 15.0;

// Reference ladder output, settling after each code change
class Reference {
public:
    explicit Reference(const CornerTables &tables);

    void set_code(int code, double t_ps);
    int code() const { return code_; }
    double at(double t_ps) const;

private:
    const CornerTables &tables_;
    int code_ = 0;
    double from_mv_;
    double changed_ps_ = -1e300;
    double tau_ps_;
};

// Untrimmed input offset of each of the byte's sixteen slicers, slicer s = 2l + edge
std::vector<double> slicer_offsets(const CornerTables &tables, int lanes, std::uint64_t seed);

// Threshold against vref of slicer s at a trim code, on the trim table of its own edge, noise excluded
double slicer_threshold(const CornerTables &tables, int slicer, double offset_mv, int trim_code);

// One slicer decision, input and reference in mV
class Slicers {
public:
    Slicers(const CornerTables &tables, std::vector<double> offsets, std::uint64_t seed);

    const std::vector<double> &offsets() const { return offsets_; }
    void set_noise(bool on) { noise_on_ = on; }
    // noisy_mv, when given, receives the input less the noise drawn for this decision
    int decide(int slicer, double input_mv, double vref_mv, int trim_code, bool cal,
               double *noisy_mv = nullptr);

private:
    const CornerTables &tables_;
    std::vector<double> offsets_;
    bool noise_on_ = true;
    std::mt19937_64 random_;
    std::normal_distribution<double> noise_;
};

// ZQ comparator on zqleg, with its own untrimmed offset
enum class ZqPin { resistor, open, shorted };

class ZqComparator {
public:
    ZqComparator(const ZqTables &tables, std::uint64_t seed);

    double offset_mv() const { return offset_mv_; }
    void set_offset(double offset_mv) { offset_mv_ = offset_mv; }
    void set_pin(ZqPin pin) { pin_ = pin; }

    // Another temperature, for example: the caller keeps the tables alive
    void set_tables(const ZqTables &tables) { tables_ = &tables; }
    int decide(int code, int swap) const;

private:
    const ZqTables *tables_;
    double offset_mv_;
    ZqPin pin_ = ZqPin::resistor;
};

}  // namespace model
