// codelock_ctrl as Verilated from rtl/
#include "loop.hpp"

#include "Vcodelock_ctrl.h"
#include "verilated.h"

#include <cmath>

namespace codelock {

namespace {

class Controller : public Logic {
public:
    Controller() : context_(std::make_unique<VerilatedContext>())
    {
        context_->timeunit(-12);
        context_->timeprecision(-12);
        top_ = std::make_unique<Vcodelock_ctrl>(context_.get());
    }

    ~Controller() override { top_->final(); }

    void evaluate(double time_ps, const LogicInputs& in, LogicOutputs& out) override
    {
        context_->time(static_cast<std::uint64_t>(std::llround(time_ps)));
        Vcodelock_ctrl& top = *top_;
        top.ref_clk = in.ref_clk;
        top.div_clk = in.div_clk;
        top.rst_n = in.rst_n;
        top.bus_write = in.bus_write;
        top.bus_addr = in.bus_addr & 7u;
        top.bus_wdata = in.bus_wdata;
        top.bias_ok = in.bias_ok;
        top.coarse = in.coarse;
        top.fine = in.fine & ((1ull << 40) - 1);
        top.div_s = in.div_s & 3u;
        top.done = in.done;
        top.eval();

        out.bus_rdata = top.bus_rdata;
        out.bias_en = top.bias_en;
        out.dco_en = top.dco_en;
        out.out_en = top.out_en;
        out.ratio = top.ratio;
        out.band = top.band;
        out.code = top.code;
        out.tdc_cal = top.tdc_cal;
        out.locked = top.locked;
        out.lor = top.lor;
        out.cal_fail = top.cal_fail;
        out.state = top.state;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vcodelock_ctrl> top_;
};

}  // namespace

std::unique_ptr<Logic> make_controller() { return std::make_unique<Controller>(); }

}  // namespace codelock
