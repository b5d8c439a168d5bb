// Verilator harness of the byte
#pragma once

#include "channel.hpp"
#include "des24.hpp"
#include "slicer.hpp"
#include "strobe.hpp"
#include "tables.hpp"

#include <array>
#include <cstdint>
#include <functional>
#include <limits>
#include <memory>
#include <optional>
#include <vector>

class Vdq_logic;
class VerilatedContext;

namespace model {

constexpr int byte_lanes = 8;
constexpr double clk250_half_ps = 2000;

struct LinkOptions {
    std::uint64_t seed = 1;
    bool strobe = true;
    bool noise = true;
    bool quiet_outer = false;
    bool runt_at_code_change = false;
    double insertion_shift_ps = 0;
    ZqPin zq_pin = ZqPin::resistor;
    std::optional<double> zq_offset_mv;
    std::optional<std::vector<double>> slicer_offsets_mv;
    std::array<Stuck, byte_lanes> stuck{};
};

// Noisy slicer inputs at the sampling instants, by the bit that was sent
struct Opening {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    long ones = 0;
    long zeros = 0;

    double height() const { return lowest_one - highest_zero; }
};

class Link {
public:
    Link(const CornerTables &tables, const LinkOptions &options);

    // The logic and its ZQ comparator with no channel, strobe, reference or slicers, for the ZQ
    // step before their tables are measured
    Link(const ZqTables &tables, const LinkOptions &options);
    ~Link();

    // These three throw std::logic_error on a link built from the ZQ tables alone
    const CornerTables &tables() const;
    const Slicers &slicers() const;
    Channel &channel();
    const ZqComparator &zq_comparator() const { return zq_; }

    // The replica leg's comparator reads these tables from now on, as after a temperature change
    void set_zq_tables(const ZqTables &tables) { zq_.set_tables(tables); }

    // Power-on reset of the logic, then a few clk62 cycles
    void power_on();

    // Run to just after the next clk62 rising edge
    void clk62();
    void clk62(long cycles);
    long clk62_count() const { return clk62_count_; }
    double now_ps() const { return now_ps_; }

    // Register bus
    void write(int address, std::uint16_t data);
    std::uint16_t read(int address);

    // Ports
    bool done() const;
    std::uint16_t status() const;
    int vref_code() const;
    int delay() const;
    int delay_code() const;
    int insertion_step() const;
    int zq_code() const;
    int zq_replica_code() const;
    int trim_code(int slicer) const;
    bool receive_reset() const;

    // Mission words in, received words out, at every clk62 rising edge
    void set_tx_word(int lane, std::uint16_t word);
    std::uint16_t rx_word(int lane) const;
    void on_clk62(std::function<void()> hook) { hook_ = std::move(hook); }

    // Openings at the rising and falling instants of each lane while measuring
    void measure(bool on) { measuring_ = on; }
    const Opening &opening(int lane, Edge edge) const { return openings_[static_cast<std::size_t>(2 * lane + (edge == Edge::fall))]; }
    long code_changes() const { return code_changes_; }
    long runts() const { return runts_; }
    long runts_applied() const { return runts_applied_; }
    long unprotected_changes() const { return unprotected_changes_; }

    // Pass the strobe through another delay for one clk250 half cycle behind the logic's back, as a
    // code whose bits settle at different times would; the logic's code returns at the next edge
    void glitch_delay(int delay);

private:
    struct Analog;

    Link(const ZqTables &zq_tables, const CornerTables *tables, const LinkOptions &options);
    Analog &analog() const;
    void evaluate();
    void clk250_edge();
    void strobe_edge();
    void sample_outputs();
    void next_strobe();
    void change_delay(int delay);

    const CornerTables *tables_;
    LinkOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdq_logic> logic_;

    std::unique_ptr<Analog> analog_;
    ZqComparator zq_;
    Des24 des_;

    double now_ps_ = 0;
    long half_cycles_ = 0;
    long clk62_count_ = 0;
    bool clk62_seen_ = false;
    bool clk62_last_ = false;
    bool zq_clk_last_ = false;

    // strobe edge index and phase, and its next instant
    long edge_index_ = 0;
    Edge edge_ = Edge::rise;
    double edge_ps_ = 0;
    bool runt_pending_ = false;

    bool measuring_ = false;
    std::vector<Opening> openings_;
    long code_changes_ = 0;
    long runts_ = 0;
    long runts_applied_ = 0;
    long unprotected_changes_ = 0;
    std::function<void()> hook_;
};

}  // namespace model
