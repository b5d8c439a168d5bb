// Trainer's driver through the registers
#include "trainer.hpp"

#include <bitset>
#include <stdexcept>

namespace model {

namespace {

// Poll STATE until the scan engine is idle, at most cycle_limit clk62 cycles
void wait_scan_idle(Link &link, long cycle_limit)
{
    const long start = link.clk62_count();
    while (link.read(reg::state) & reg::state_scan_busy)
        if (link.clk62_count() - start > cycle_limit)
            throw std::runtime_error("the eye scan stayed busy for " + std::to_string(cycle_limit) + " cycles");
}

}  // namespace

int training_failures(std::uint16_t status)
{
    // a truncated window is a warning, not a failed step
    const std::uint16_t failures = status & static_cast<std::uint16_t>(~(1u << status_bit::truncated));
    return static_cast<int>(std::bitset<16>(failures).count());
}

Bringup run_bringup(Link &link, long cycle_limit)
{
    Bringup result;
    link.write(reg::ctrl, reg::start);
    const long start = link.clk62_count();
    link.clk62(2);
    while (!link.done() && link.clk62_count() - start < cycle_limit)
        link.clk62();
    result.finished = link.done();
    result.cycles = link.clk62_count() - start;

    // codes and windows
    result.status = link.read(reg::status);
    result.step = (link.read(reg::state) >> 8) & 0xf;
    result.zq_code = link.read(reg::zq) & 0x3f;
    const auto passes = link.read(reg::zq_passes);
    result.zq_straight = passes & 0x3f;
    result.zq_swapped = (passes >> 8) & 0x3f;
    result.vref_code = link.read(reg::vref) & 0x3f;
    const auto delay = link.read(reg::dly);
    result.delay_code = delay & 0xff;
    result.insertion_step = (delay >> 8) & 1;
    for (int lane = 0; lane < byte_lanes; ++lane) {
        const auto trim = link.read(reg::trim + lane);
        result.trim[static_cast<std::size_t>(2 * lane)] = trim & 0x3f;
        result.trim[static_cast<std::size_t>(2 * lane + 1)] = (trim >> 8) & 0x3f;
    }
    const auto window = link.read(reg::win_dly);
    result.window_first = window & 0xff;
    result.window_last = window >> 8;
    const auto range = link.read(reg::win_vref);
    result.vref_lowest = range & 0x3f;
    result.vref_highest = (range >> 8) & 0x3f;
    const auto coarse = link.read(reg::win_coarse);
    result.coarse_first = coarse & 0xff;
    result.coarse_last = coarse >> 8;
    const auto slip_lo = link.read(reg::slip_lo);
    const auto slip_hi = link.read(reg::slip_hi);
    for (int lane = 0; lane < byte_lanes; ++lane)
        result.slip[static_cast<std::size_t>(lane)] = ((lane < 4 ? slip_lo : slip_hi) >> (4 * (lane % 4))) & 0xf;
    return result;
}

std::array<long, byte_lanes> scan_point(Link &link, int delay, int vref_code)
{
    if (delay < 0 || delay >= delay_values)
        throw std::runtime_error("scan delay " + std::to_string(delay) + " is out of range");
    const long limit = 4096 + 2L * link.read(reg::scan_words);
    const auto step = (delay & insertion_step_bit) != 0 ? reg::scan_point_step : 0;
    link.write(reg::scan_point, static_cast<std::uint16_t>(step | (vref_code << 8) | (delay % delay_codes)));
    link.write(reg::ctrl, reg::manual);
    wait_scan_idle(link, limit);

    // the count may start a cycle after the write, so let it raise busy first
    link.write(reg::ctrl, reg::manual | reg::count);
    link.clk62(2);
    wait_scan_idle(link, limit);

    std::array<long, byte_lanes> errors{};
    for (int lane = 0; lane < byte_lanes; ++lane)
        errors[static_cast<std::size_t>(lane)] = link.read(reg::scan_err + lane);
    return errors;
}

void leave_manual(Link &link)
{
    link.write(reg::ctrl, 0);
    wait_scan_idle(link, 8192);
}

PrbsRun prbs_run(Link &link, long words)
{
    // CLEAR acts at the clk62 edge that ends the write
    link.write(reg::ctrl, reg::clear);
    const long cleared = link.clk62_count();
    link.clk62(words);

    // each read samples its lane a cycle after the address
    PrbsRun run;
    for (int lane = 0; lane < byte_lanes; ++lane) {
        run.errors[static_cast<std::size_t>(lane)] = link.read(reg::err + lane);
        run.words[static_cast<std::size_t>(lane)] = link.clk62_count() - cleared - 1;
    }
    return run;
}

long prbs_total(const PrbsRun &run)
{
    long errors = 0;
    for (const long count : run.errors)
        errors += count;
    return errors;
}

}  // namespace model
