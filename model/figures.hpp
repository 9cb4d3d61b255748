// Loop figures and runs, as the command line gives them
#pragma once

#include "loop.hpp"

#include <iosfwd>
#include <string>
#include <vector>

namespace codelock {

// CTRL with the ratio and the given mode bits
std::uint32_t ctrl_word(int ratio, bool preset = false, bool out_enable = true, bool enable = true);

// Lock from enable: the time from the enabling write to `locked`, or a negative number.
struct LockRun {
    double lock_us = -1;
    unsigned cal_fail = 0;
    unsigned state = 0;
};
LockRun lock_from_enable(Loop& loop, int ratio, double limit_us);

// A reference loss at a time: cycles from the first missing edge to lor at the pin, and the code
// changes after that edge until the reference's return.
enum class Loss { stopped, stuck_high, stuck_low, runts };
struct LossRun {
    double first_missing_ps = 0;
    double lor_cycles = -1;
    std::size_t code_moves = 0;
    bool relocked = false;
    std::string note;
};
LossRun lose_reference(Loop& loop, Loss kind, double point, double lost_cycles);

// Closed-loop response of the divider's phase to a phase-modulated reference.
struct Response {
    double mhz;
    double gain;
    double phase_deg;
};
struct Bandwidth {
    double bw_mhz = 0;
    double phase_margin_deg = 0;
    double peaking_db = 0;
    std::vector<Response> points;
};
Response phase_response(Loop& loop, double mhz, double amplitude_ps);
Bandwidth measure_bandwidth(const std::function<std::unique_ptr<Loop>()>& locked_loop, double amplitude_ps);

int run_command(const std::vector<std::string>& words, std::ostream& out);

}  // namespace codelock
