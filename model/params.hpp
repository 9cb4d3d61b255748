// Block figures at one corner, as the blocks bench writes them
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace codelock {

struct BandPoint {
    double code;
    double mhz;
};

struct Params {
    std::string corner;
    double vdd = 0;
    double ref_mhz = 0;
    int tdc_stages = 0;
    double tdc_step_ps = 0;
    double tdc_offset_steps = 0;
    double tdc_d_ps = 0;
    double tdc_early_ns = 0;
    double tdc_done_ns = 0;
    double div_delay_ps = 0;
    double div4_delay_ps = 0;
    double dac_tau_ns = 0;
    double dac_settle_ns = 0;
    double bias_ok_us = 0;
    double dco_start_ns = 0;

    // band -> points in rising code
    std::map<int, std::vector<BandPoint>> bands;

    double ref_period_ps() const { return 1e6 / ref_mhz; }
};

// A file that cannot be read, or a line in it that cannot be taken, names the file and line.
class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Params read_params(const std::string& path);

}  // namespace codelock
