// Trainer's driver through the registers
#pragma once

#include "link.hpp"

#include <array>
#include <cstdint>
#include <vector>

namespace model {

namespace reg {
constexpr int ctrl = 0x00;
constexpr int status = 0x01;
constexpr int state = 0x02;
constexpr int zq = 0x03;
constexpr int zq_passes = 0x04;
constexpr int vref = 0x05;
constexpr int dly = 0x06;
constexpr int scan_point = 0x07;
constexpr int scan_words = 0x08;
constexpr int train = 0x09;
constexpr int win_dly = 0x0a;
constexpr int win_vref = 0x0b;
constexpr int win_coarse = 0x0c;
constexpr int slip_lo = 0x0d;
constexpr int slip_hi = 0x0e;
constexpr int inject = 0x0f;
constexpr int trim = 0x10;
constexpr int err = 0x18;
constexpr int scan_err = 0x20;
constexpr int zq_update = 0x28;
constexpr int zq_period = 0x29;
constexpr int zq_status = 0x2a;

constexpr std::uint16_t start = 1u << 0;
constexpr std::uint16_t mission = 1u << 1;
constexpr std::uint16_t manual = 1u << 2;
constexpr std::uint16_t count = 1u << 3;
constexpr std::uint16_t clear = 1u << 4;
constexpr std::uint16_t override_bit = 1u << 15;
constexpr std::uint16_t scan_point_step = 1u << 14;
constexpr std::uint16_t skip_after_zq = 0xe000;  // TRAIN: skip trim, training and word alignment
constexpr std::uint16_t zq_update_enable = 1u << 0;
constexpr int zq_update_lanes_shift = 8;

constexpr std::uint16_t state_done = 1u << 0;
constexpr std::uint16_t state_busy = 1u << 1;
constexpr std::uint16_t state_scan_busy = 1u << 2;
constexpr std::uint16_t state_pass = 1u << 3;
}  // namespace reg

namespace status_bit {
constexpr int timeout = 0;
constexpr int zq_open = 1;
constexpr int zq_short = 2;
constexpr int trim_end = 3;
constexpr int no_pass = 4;
constexpr int truncated = 5;
constexpr int no_strobe = 6;
constexpr int align_fail = 7;
}  // namespace status_bit

// Codes and windows after bring-up
struct Bringup {
    bool finished = false;
    long cycles = 0;
    std::uint16_t status = 0;
    int step = 0;
    int zq_code = 0;
    int zq_straight = 0;
    int zq_swapped = 0;
    int vref_code = 0;
    int delay_code = 0;
    int insertion_step = 0;
    std::array<int, 2 * byte_lanes> trim{};
    int window_first = 0;
    int window_last = 0;
    int vref_lowest = 0;
    int vref_highest = 0;
    int coarse_first = 0;
    int coarse_last = 0;
    std::array<int, byte_lanes> slip{};

    // Delay as the logic gives it, insertion step and code
    int delay() const { return insertion_step * insertion_step_bit + delay_code; }
};

// Bring-up steps that ended in a time-out or an error flag
int training_failures(std::uint16_t status);

// Start bring-up and wait for done_o, at most cycle_limit clk62 cycles
Bringup run_bringup(Link &link, long cycle_limit);

// Errors of each lane at one delay (insertion step and code) and reference point, by register
std::array<long, byte_lanes> scan_point(Link &link, int delay, int vref_code);
void leave_manual(Link &link);

// PRBS errors of each lane over a counted run, with the words each lane was counted over
struct PrbsRun {
    std::array<long, byte_lanes> errors{};
    std::array<long, byte_lanes> words{};
};
PrbsRun prbs_run(Link &link, long words);
long prbs_total(const PrbsRun &run);

}  // namespace model
