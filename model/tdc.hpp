// Vernier word from the start-to-stop delay
#pragma once

#include "params.hpp"

#include <cmath>
#include <cstdint>
#include <limits>

namespace codelock {

// The count is the vernier bench's fit, delay / step + offset, rounded and bounded by the
// chain's ends. The D word reads tdc_d_ps / step, so the stop path's own delay behind div is
// tdc_d_ps less the offset.
class Tdc {
public:
    explicit Tdc(const Params& params)
        : step_(params.tdc_step_ps),
          offset_(params.tdc_offset_steps),
          stages_(params.tdc_stages),
          delay_(params.tdc_d_ps - params.tdc_offset_steps * params.tdc_step_ps),
          early_(params.tdc_early_ns * 1e3),
          done_(params.tdc_done_ns * 1e3)
    {
    }

    double delay_ps() const { return delay_; }
    double early_ps() const { return early_; }

    unsigned count(double start_to_stop_ps) const
    {
        const double reading = std::floor(start_to_stop_ps / step_ + offset_ + 0.5);
        return static_cast<unsigned>(std::fmin(std::fmax(reading, 0.0), stages_));
    }

    // done follows the stop chain, tdc_done_ns after the reference in lock
    double done_time(double start_ps, double stop_ps) const
    {
        return start_ps + done_ + std::fmax(0.0, stop_ps - start_ps - delay_);
    }

    static std::uint64_t fine_word(unsigned count)
    {
        return count >= 64 ? ~0ull : (1ull << count) - 1;
    }

private:
    double step_;
    double offset_;
    int stages_;
    double delay_;
    double early_;
    double done_;
};

struct Conversion {
    bool active = false;
    bool resolved = false;
    unsigned mode = 0;
    double clear = 0;
    double start = std::numeric_limits<double>::quiet_NaN();
    double stop_candidate = std::numeric_limits<double>::infinity();
    std::uint8_t coarse = 0;
    unsigned div_s = 0;
    unsigned count = 0;
    long generation = 0;
    std::size_t cycle = 0;
};

}  // namespace codelock
