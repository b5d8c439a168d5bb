// Verilator harness of the byte
#include "link.hpp"

#include "Vdq_logic.h"
#include "verilated.h"

#include <stdexcept>

namespace model {

namespace {

unsigned wide_bits(const VlWide<3> &value, int low, int width)
{
    unsigned result = 0;
    for (int bit = 0; bit < width; ++bit) {
        const int index = low + bit;
        result |= ((value[static_cast<std::size_t>(index / 32)] >> (index % 32)) & 1u) << bit;
    }
    return result;
}

}  // namespace

// Channel, strobe, reference and slicers, which need a corner's whole tables
struct Link::Analog {
    Channel channel;
    Strobe strobe;
    Reference reference;
    Slicers slicers;

    Analog(const CornerTables &tables, const LinkOptions &options)
        : channel(tables, byte_lanes, 0), strobe(tables, options.seed * 4 + 1), reference(tables),
          slicers(tables, options.slicer_offsets_mv ? *options.slicer_offsets_mv
                                                    : slicer_offsets(tables, byte_lanes, options.seed * 4),
                  options.seed * 4 + 2)
    {
        channel.quiet_outer(options.quiet_outer);
        for (int lane = 0; lane < byte_lanes; ++lane)
            channel.stick(lane, options.stuck[static_cast<std::size_t>(lane)]);
        strobe.set_jitter(options.noise);
        strobe.set_shift(options.insertion_shift_ps);
        slicers.set_noise(options.noise);
    }
};

Link::Link(const CornerTables &tables, const LinkOptions &options) : Link(tables, &tables, options) {}

Link::Link(const ZqTables &tables, const LinkOptions &options) : Link(tables, nullptr, options) {}

Link::Link(const ZqTables &zq_tables, const CornerTables *tables, const LinkOptions &options)
    : tables_(tables), options_(options), context_(std::make_unique<VerilatedContext>()),
      analog_(tables ? std::make_unique<Analog>(*tables, options) : nullptr), zq_(zq_tables, options.seed * 4 + 3),
      des_(byte_lanes), openings_(2 * byte_lanes)
{
    logic_ = std::make_unique<Vdq_logic>(context_.get());
    zq_.set_pin(options.zq_pin);
    if (options.zq_offset_mv)
        zq_.set_offset(*options.zq_offset_mv);
    edge_ps_ = options.strobe && analog_ ? analog_->strobe.instant(0, Edge::rise)
                                         : std::numeric_limits<double>::infinity();
}

Link::~Link()
{
    logic_->final();
}

Link::Analog &Link::analog() const
{
    if (!analog_)
        throw std::logic_error("the link was built from the ZQ tables alone");
    return *analog_;
}

const CornerTables &Link::tables() const
{
    analog();
    return *tables_;
}

const Slicers &Link::slicers() const { return analog().slicers; }
Channel &Link::channel() { return analog().channel; }

void Link::evaluate()
{
    logic_->eval();
}

void Link::power_on()
{
    // Raise the reset first and clock it through the logic's reset synchroniser, because
    // Verilator starts every input and flop at 0, and only a falling edge resets the flops.
    logic_->clk250_i = 0;
    logic_->rst_ni = 1;
    evaluate();
    for (int half = 0; half < 4; ++half)
        clk250_edge();
    logic_->rst_ni = 0;
    evaluate();
    for (int half = 0; half < 8; ++half)
        clk250_edge();
    logic_->rst_ni = 1;
    evaluate();
    clk62(4);
}

void Link::clk250_edge()
{
    ++half_cycles_;
    now_ps_ = static_cast<double>(half_cycles_) * clk250_half_ps;
    const bool rising = half_cycles_ % 2 == 0;
    logic_->clk250_i = rising;
    evaluate();
    if (rising && analog_) {
        // bits launched now leave the serialiser one cycle later
        const long cycle = half_cycles_ / 2;
        const std::uint32_t words = logic_->tx_d_o;
        for (int lane = 0; lane < byte_lanes; ++lane)
            for (int k = 0; k < 4; ++k)
                analog_->channel.set_bit(lane, pin_bit(cycle, k), (words >> (4 * lane + k)) & 1u);
    }
    sample_outputs();
}

void Link::sample_outputs()
{
    // receive reset
    const bool held = !logic_->rx_rst_no;
    if (held != des_.reset()) {
        des_.set_reset(held);
        if (held) {
            logic_->rclk_i = 0;
            logic_->rx_q_i = 0;
            evaluate();
        }
    }

    if (analog_) {
        analog_->reference.set_code(logic_->vref_o, now_ps_);
        if (delay() != analog_->strobe.code())
            change_delay(delay());
    }

    // one comparator decision a rising edge of zq_clk, on the replica leg's own code
    const bool zq_clock = logic_->zq_clk_o;
    if (zq_clock && !zq_clk_last_) {
        logic_->zq_cmp_i = zq_.decide(logic_->zq_replica_code_o, logic_->zq_swap_o);
        evaluate();
    }
    zq_clk_last_ = zq_clock;

    const bool clk62_now = logic_->clk62_o;
    if (clk62_now && !clk62_last_) {
        ++clk62_count_;
        clk62_seen_ = true;
        if (hook_)
            hook_();
    }
    clk62_last_ = clk62_now;
}

// A new delay code or step moves the next strobe edge, and can leave a runt clock, which des24
// ignores while it is held in reset
void Link::change_delay(int delay)
{
    analog().strobe.set_code(delay);
    ++code_changes_;
    if (!des_.reset())
        ++unprotected_changes_;
    if (!options_.strobe)
        return;
    if (options_.runt_at_code_change) {
        ++runts_;
        des_.clock_rise();
        des_.clock_fall();
        if (!des_.reset()) {
            ++runts_applied_;
            logic_->rclk_i = des_.rclk();
            evaluate();
        }
    }
    next_strobe();
}

void Link::glitch_delay(int delay)
{
    change_delay(delay);
    const long until = half_cycles_ + 1;
    while (half_cycles_ < until) {
        const double clock_ps = static_cast<double>(half_cycles_ + 1) * clk250_half_ps;
        if (edge_ps_ < clock_ps)
            strobe_edge();
        else
            clk250_edge();
    }
}

void Link::next_strobe()
{
    // an edge that a shorter delay pulls behind the present time is lost
    edge_ps_ = analog_->strobe.instant(edge_index_, edge_);
    while (edge_ps_ < now_ps_) {
        if (edge_ == Edge::rise) {
            edge_ = Edge::fall;
        } else {
            edge_ = Edge::rise;
            ++edge_index_;
        }
        edge_ps_ = analog_->strobe.instant(edge_index_, edge_);
    }
}

void Link::strobe_edge()
{
    now_ps_ = edge_ps_;
    const bool rising = edge_ == Edge::rise;
    const bool launch = rising ? des_.clock_rise() : false;
    if (!rising)
        des_.clock_fall();

    // slice every lane at this instant
    const bool cal = logic_->cal_o;
    auto &channel = analog_->channel;
    const double vref = analog_->reference.at(now_ps_);
    const long sent_index = channel.bit_at(now_ps_);
    for (int lane = 0; lane < byte_lanes; ++lane) {
        const int slicer = 2 * lane + (rising ? 0 : 1);
        const int trim = static_cast<int>(wide_bits(logic_->trim_o, 6 * slicer, 6));
        const double input = channel.sample(lane, now_ps_);
        double noisy = 0;
        const int bit = analog_->slicers.decide(slicer, input, vref, trim, cal, &noisy);
        if (rising)
            des_.set_rise_decision(lane, bit);
        else
            des_.set_fall_decision(lane, bit);
        if (measuring_ && !cal) {
            auto &opening = openings_[static_cast<std::size_t>(slicer)];
            if (channel.bit(lane, sent_index)) {
                opening.lowest_one = std::min(opening.lowest_one, noisy);
                ++opening.ones;
            } else {
                opening.highest_zero = std::max(opening.highest_zero, noisy);
                ++opening.zeros;
            }
        }
    }

    // rclk follows the divider, and a falling rclk launches the words
    if (rising && !des_.reset()) {
        logic_->rclk_i = des_.rclk();
        if (launch) {
            std::uint32_t words = 0;
            for (int lane = 0; lane < byte_lanes; ++lane)
                words |= des_.word(lane) << (4 * lane);
            logic_->rx_q_i = words;
        }
        evaluate();
    }

    if (rising) {
        edge_ = Edge::fall;
    } else {
        edge_ = Edge::rise;
        ++edge_index_;
    }
    next_strobe();
}

void Link::clk62()
{
    clk62_seen_ = false;
    while (!clk62_seen_) {
        const double clock_ps = static_cast<double>(half_cycles_ + 1) * clk250_half_ps;
        if (edge_ps_ < clock_ps)
            strobe_edge();
        else
            clk250_edge();
    }
}

void Link::clk62(long cycles)
{
    for (long k = 0; k < cycles; ++k)
        clk62();
}

void Link::write(int address, std::uint16_t data)
{
    clk62();
    logic_->reg_addr_i = static_cast<CData>(address);
    logic_->reg_wdata_i = data;
    logic_->reg_we_i = 1;
    clk62();
    logic_->reg_we_i = 0;
}

std::uint16_t Link::read(int address)
{
    clk62();
    logic_->reg_addr_i = static_cast<CData>(address);
    clk62();
    return logic_->reg_rdata_o;
}

bool Link::done() const { return logic_->done_o; }
std::uint16_t Link::status() const { return logic_->status_o; }
int Link::vref_code() const { return logic_->vref_o; }
int Link::delay() const { return logic_->dly_o & (delay_values - 1); }
int Link::delay_code() const { return logic_->dly_o & (delay_codes - 1); }
int Link::insertion_step() const { return (logic_->dly_o & insertion_step_bit) != 0; }
int Link::zq_code() const { return logic_->zq_code_o; }
int Link::zq_replica_code() const { return logic_->zq_replica_code_o; }
int Link::trim_code(int slicer) const { return static_cast<int>(wide_bits(logic_->trim_o, 6 * slicer, 6)); }
bool Link::receive_reset() const { return !logic_->rx_rst_no; }

void Link::set_tx_word(int lane, std::uint16_t word)
{
    auto &wide = logic_->tx_data_i;
    const auto index = static_cast<std::size_t>(lane / 2);
    const int shift = 16 * (lane % 2);
    wide[index] = (wide[index] & ~(0xffffu << shift)) | (static_cast<std::uint32_t>(word) << shift);
}

std::uint16_t Link::rx_word(int lane) const
{
    return static_cast<std::uint16_t>(logic_->rx_data_o[static_cast<std::size_t>(lane / 2)] >> (16 * (lane % 2)));
}

}  // namespace model
