// The loop around the Verilated controller: ring, divider, TDC, DAC and bias as events
#pragma once

#include "params.hpp"
#include "reference.hpp"

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace codelock {

// register addresses
enum Register : int {
    reg_ctrl = 0,
    reg_gain = 1,
    reg_band = 2,
    reg_code = 3,
    reg_status = 4,
    reg_norm = 5,
    reg_bstep = 6,
};

struct Setup {
    // Frequency of the ring against the parameter file's table, 1.015 for a ring 1.5% fast.
    double frequency_scale = 1.0;

    // A ring that never leaves its static state.
    bool ring_starts = true;

    // Phase of the ring when it starts, in cycles.
    double start_phase = 0.0;

    // Code on the well before the DAC is enabled (the clamp holds it at the slow end).
    double start_well_code = 0.0;

    // Count of the divider when the ring starts, which sets the phase of the divider cycle.
    int divider_start_count = 0;

    // First rising reference edge; the period is the parameter file's unless given.
    double first_reference_ps = 0.0;
    double reference_period_ps = 0.0;

    // A warm start, as the transistor run has it: the ring runs from time zero at this band and
    // code with the well settled and bias_ok high, and follows the controller's band and code
    // once it raises dco_en. The divider is placed so that one of its edges comes align_ps
    // before the nominal reference edge align_edge.
    bool warm = false;
    int warm_ratio = 16;
    int warm_band = 0;
    double warm_code = 0;
    long align_edge = 0;
    double align_ps = 0;
};

// The controller's side of the loop. The model uses the Verilated controller; a test can put a
// logic of its own in its place.
struct LogicInputs {
    bool ref_clk = false;
    bool div_clk = false;
    bool rst_n = false;
    bool bus_write = false;
    unsigned bus_addr = 0;
    std::uint32_t bus_wdata = 0;
    bool bias_ok = false;
    std::uint8_t coarse = 0;
    std::uint64_t fine = 0;
    unsigned div_s = 0;
    bool done = false;
};

struct LogicOutputs {
    std::uint32_t bus_rdata = 0;
    bool bias_en = false;
    bool dco_en = false;
    bool out_en = false;
    unsigned ratio = 0;
    unsigned band = 0;
    double code = 0;  // the controller's 8-bit code; a test logic may give fractions
    unsigned tdc_cal = 0;
    bool locked = false;
    bool lor = false;
    unsigned cal_fail = 0;
    unsigned state = 0;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void evaluate(double time_ps, const LogicInputs& in, LogicOutputs& out) = 0;
};

std::unique_ptr<Logic> make_controller();

// Every pin of the controller, with the ring's phases and the divider outputs beside them.
struct Pins {
    // reference and divider
    bool ref = false;
    bool div = false;
    bool div4 = false;
    std::array<bool, 8> phase{};

    // controller inputs
    bool rst_n = false;
    bool bias_ok = false;
    std::uint8_t coarse = 0;
    std::uint64_t fine = 0;
    unsigned div_s = 0;
    bool done = false;

    // controller outputs
    bool bias_en = false;
    bool dco_en = false;
    bool out_en = false;
    unsigned ratio = 0;
    unsigned band = 0;
    unsigned code = 0;
    unsigned tdc_cal = 0;
    bool locked = false;
    bool lor = false;
    unsigned cal_fail = 0;
    unsigned state = 0;
};

// A point the loop can be run to.
enum class Edge {
    ref_rise,
    ref_fall,
    div_rise,
    div_fall,
    done_rise,
    code_change,
    band_change,
    lor_change,
    locked_change,
    state_change,
};

// One conversion, as the transistor run's table gives it: the code is the one its word sets,
// loaded on the next rising reference edge, and the error is the reference edge less the
// nearest divider edge at the TDC's pins.
struct Cycle {
    long edge = 0;
    double ref_ps = 0;
    unsigned code = 0;
    unsigned band = 0;
    unsigned state = 0;  // after the edge
    double error_ps = 0;
    bool valid = false;
    bool inside = false;
    unsigned fine_count = 0;
};

class Loop {
public:
    Loop(const Params& params, const Setup& setup = {});
    Loop(const Params& params, const Setup& setup, std::unique_ptr<Logic> logic);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    const Params& params() const;

    // The reference may be changed at any time for every time still ahead.
    Reference& reference();

    // reset, asserted at construction
    void set_reset(bool asserted);

    // time
    double now_ps() const;
    void run_until(double time_ps);
    // Stops on the first event after which the condition holds; false at the limit.
    bool run_until(const std::function<bool(const Loop&)>& condition, double limit_ps);
    bool run_to(Edge edge, double limit_ps);

    // register bus
    // A write is taken on the next rising reference edge, which the call runs to; it throws
    // if the reference gives none before the limit. A read is the combinational bus_rdata.
    void write_register(int address, std::uint32_t data, double limit_ps = 1e6);
    std::uint32_t read_register(int address);

    // pins and what the analog side holds
    const Pins& pins() const;
    unsigned code() const { return pins().code; }
    unsigned band() const { return pins().band; }
    bool lor() const { return pins().lor; }
    bool locked() const { return pins().locked; }
    unsigned cal_fail() const { return pins().cal_fail; }
    unsigned state() const { return pins().state; }
    double exact_code() const;
    double well_code() const;
    double ring_mhz() const;
    bool ring_running() const;

    // history
    const std::vector<Cycle>& cycles() const;
    const std::vector<double>& div_edges_ps() const;
    std::size_t code_moves() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

// The per-cycle table in the transistor run's format: `edge code err_ps valid inside`.
std::string cycle_table(const std::vector<Cycle>& cycles);

}  // namespace codelock
