#include "loop.hpp"

#include "ring.hpp"
#include "tdc.hpp"

#include <cmath>
#include <deque>
#include <limits>
#include <queue>
#include <sstream>
#include <stdexcept>

namespace codelock {

namespace {

constexpr double forever = std::numeric_limits<double>::infinity();

enum class Kind { div_rise, div_fall, div4_rise, div4_fall, stop_check, done, bias_ok, ring_start };

struct Event {
    double time;
    Kind kind;
    long tag;
    unsigned long order;
    bool operator>(const Event& other) const
    {
        return time != other.time ? time > other.time : order > other.order;
    }
};

unsigned bit(Edge edge) { return 1u << static_cast<unsigned>(edge); }

long modulo(long value, long n) { return ((value % n) + n) % n; }

}  // namespace

struct Loop::State {
    State(const Params& p, const Setup& s, std::unique_ptr<Logic> l)
        : params(p),
          setup(s),
          tuning(p, s.frequency_scale),
          ring(tuning, p.dac_tau_ns * 1e3),
          tdc(p),
          reference(s.reference_period_ps > 0 ? s.reference_period_ps : p.ref_period_ps(), s.first_reference_ps),
          logic(std::move(l))
    {
    }

    Params params;
    Setup setup;
    Tuning tuning;
    Ring ring;
    Tdc tdc;
    Reference reference;
    std::unique_ptr<Logic> logic;

    LogicInputs in;
    LogicOutputs out;
    Pins pins;
    double now = 0;
    double reference_cursor = -1;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;
    unsigned long order = 0;
    long ring_generation = 0;
    long bias_generation = 0;

    // analog side as the controller drives it
    bool following = true;
    int ring_band = -1;
    double well_target = 0;

    // divider
    int count = 0;
    bool div4_rise_due = false;
    bool div4_fall_due = false;
    std::deque<std::pair<double, bool>> div_history;

    // conversion in progress
    Conversion conversion;
    long conversion_generation = 0;

    // history
    mutable std::vector<Cycle> cycles;
    std::vector<double> div_edges;
    std::size_t code_moves = 0;
    unsigned happened = 0;

    void schedule(double time, Kind kind, long tag = 0) { events.push({time, kind, tag, order++}); }

    int ratio() const
    {
        const int n = following ? static_cast<int>(out.ratio) : setup.warm_ratio;
        return n < 2 ? 2 : n;
    }

    bool div_at(double time) const
    {
        bool level = false;
        for (const auto& [t, high] : div_history) {
            if (t > time)
                break;
            level = high;
        }
        return level;
    }

    double div_rise_after(double time) const
    {
        for (const auto& [t, high] : div_history)
            if (t > time && high)
                return t;
        return forever;
    }

    void set_phases()
    {
        for (int k = 0; k < 8; ++k) {
            const double lead = ring.phase() - k / 8.0;
            pins.phase[k] = lead - std::floor(lead) < 0.5;
        }
    }

    void evaluate();
    void react();
    void apply_analog();
    void process();
    double next_time() const;

    void on_crossing(long index);
    void on_divider(Kind kind);
    void on_reference(const Reference::Transition& transition);
    void on_done(long tag);
    void start_conversion();
    void conversion_start_seen();
    void conversion_stop_seen(double stop);
    void check_stop(long tag);
};

// controller
void Loop::State::evaluate()
{
    for (int pass = 0; pass < 8; ++pass) {
        const LogicInputs before = in;
        logic->evaluate(now, in, out);
        react();
        if (before.bias_ok == in.bias_ok)
            break;
    }
    pins.ref = in.ref_clk;
    pins.rst_n = in.rst_n;
    pins.bias_ok = in.bias_ok;
    pins.coarse = in.coarse;
    pins.fine = in.fine;
    pins.div_s = in.div_s;
    pins.done = in.done;
}

void Loop::State::react()
{
    // bias
    if (out.bias_en != pins.bias_en) {
        ++bias_generation;
        if (out.bias_en && !(setup.warm && in.bias_ok))
            schedule(now + params.bias_ok_us * 1e6, Kind::bias_ok, bias_generation);
        if (!out.bias_en && !setup.warm)
            in.bias_ok = false;
    }

    // ring enable
    if (out.dco_en != pins.dco_en) {
        ++ring_generation;
        if (out.dco_en) {
            if (setup.warm && !following) {
                following = true;
            } else if (setup.ring_starts) {
                schedule(now + params.dco_start_ns * 1e3, Kind::ring_start, ring_generation);
            }
        } else if (ring.running()) {
            ring.stop(now);
        }
    }

    // status
    const long code_before = std::lround(out.code);
    if (code_before != static_cast<long>(pins.code)) {
        happened |= bit(Edge::code_change);
        ++code_moves;
    }
    if (out.band != pins.band)
        happened |= bit(Edge::band_change);
    if (out.lor != pins.lor)
        happened |= bit(Edge::lor_change);
    if (out.locked != pins.locked)
        happened |= bit(Edge::locked_change);
    if (out.state != pins.state)
        happened |= bit(Edge::state_change);

    pins.bias_en = out.bias_en;
    pins.dco_en = out.dco_en;
    pins.out_en = out.out_en;
    pins.ratio = out.ratio;
    pins.band = out.band;
    pins.code = static_cast<unsigned>(code_before);
    pins.tdc_cal = out.tdc_cal;
    pins.locked = out.locked;
    pins.lor = out.lor;
    pins.cal_fail = out.cal_fail;
    pins.state = out.state;

    apply_analog();
}

// The well sits at the clamp until the bias is up, and then follows the DAC code.
void Loop::State::apply_analog()
{
    if (!following)
        return;
    const int band = static_cast<int>(out.band);
    if (band != ring_band && (ring.running() || tuning.has_band(band))) {
        ring.set_band(now, band);
        ring_band = band;
    }
    const double target = in.bias_ok && out.bias_en ? out.code : setup.start_well_code;
    if (target != well_target) {
        ring.set_code(now, target);
        well_target = target;
    }
}

// events
double Loop::State::next_time() const
{
    const double queued = events.empty() ? forever : events.top().time;
    const double edge = reference.next_transition(reference_cursor).time_ps;
    return std::min({queued, edge, ring.next_crossing()});
}

void Loop::State::process()
{
    happened = 0;
    const double queued = events.empty() ? forever : events.top().time;
    const Reference::Transition edge = reference.next_transition(reference_cursor);
    const double crossing = ring.next_crossing();

    if (queued <= edge.time_ps && queued <= crossing) {
        const Event event = events.top();
        events.pop();
        ring.advance(event.time);
        now = event.time;
        switch (event.kind) {
        case Kind::div_rise:
        case Kind::div_fall:
        case Kind::div4_rise:
        case Kind::div4_fall:
            on_divider(event.kind);
            break;
        case Kind::stop_check:
            check_stop(event.tag);
            break;
        case Kind::done:
            on_done(event.tag);
            break;
        case Kind::bias_ok:
            if (event.tag == bias_generation && out.bias_en) {
                in.bias_ok = true;
                evaluate();
            }
            break;
        case Kind::ring_start:
            if (event.tag == ring_generation && out.dco_en) {
                ring.start(now, setup.start_phase);
                count = setup.divider_start_count;
                set_phases();
                apply_analog();
            }
            break;
        }
    } else if (edge.time_ps <= crossing) {
        ring.advance(edge.time_ps);
        now = edge.time_ps;
        reference_cursor = now;
        on_reference(edge);
    } else {
        const long index = ring.take_crossing();
        now = ring.now();
        on_crossing(index);
    }
}

// ring and divider
void Loop::State::on_crossing(long index)
{
    const int k = static_cast<int>(modulo(index, 8));
    pins.phase[k] = true;
    pins.phase[(k + 4) % 8] = false;

    // TSPC counter on p0, retimed copies after p0 and p4
    if (k == 0) {
        const int n = ratio();
        if (++count >= n) {
            count = 0;
            schedule(now + params.div_delay_ps, Kind::div_rise);
            div4_rise_due = true;
        } else if (count == n / 2) {
            schedule(now + params.div_delay_ps, Kind::div_fall);
            div4_fall_due = true;
        }
    } else if (k == 4) {
        if (div4_rise_due)
            schedule(now + params.div4_delay_ps, Kind::div4_rise);
        if (div4_fall_due)
            schedule(now + params.div4_delay_ps, Kind::div4_fall);
        div4_rise_due = div4_fall_due = false;
    }

    // phase edges a calibration conversion waits for
    Conversion& c = conversion;
    if (c.active && !c.resolved && c.mode >= 2) {
        if (k == 2 && std::isnan(c.start))
            conversion_start_seen();
        if (k == (c.mode == 2 ? 3 : 4) && !std::isnan(c.start) && c.stop_candidate == forever)
            conversion_stop_seen(now);
    }
}

void Loop::State::on_divider(Kind kind)
{
    switch (kind) {
    case Kind::div_rise:
        pins.div = in.div_clk = true;
        div_history.push_back({now, true});
        div_edges.push_back(now);
        happened |= bit(Edge::div_rise);
        break;
    case Kind::div_fall:
        pins.div = in.div_clk = false;
        div_history.push_back({now, false});
        happened |= bit(Edge::div_fall);
        break;
    case Kind::div4_rise:
        pins.div4 = true;
        break;
    default:
        pins.div4 = false;
        break;
    }
    while (div_history.size() > 4 && div_history[1].first < now - 100e3)
        div_history.pop_front();

    // div starts a D word, and div delayed by D stops a D or normal word
    Conversion& c = conversion;
    if (kind == Kind::div_rise && c.active && !c.resolved && c.mode <= 1) {
        if (c.mode == 1 && std::isnan(c.start))
            conversion_start_seen();
        if (c.stop_candidate == forever)
            conversion_stop_seen(now + tdc.delay_ps());
    }
    if (kind == Kind::div_rise || kind == Kind::div_fall)
        evaluate();
}

// reference and TDC
void Loop::State::on_reference(const Reference::Transition& edge)
{
    if (edge.level == Level::high) {
        in.ref_clk = true;
        happened |= bit(Edge::ref_rise);

        // the code that the last word set is loaded on this edge
        in.done = false;
        in.fine = 0;
        evaluate();
        if (!cycles.empty()) {
            cycles.back().code = pins.code;
            cycles.back().band = pins.band;
        }
        Cycle cycle;
        cycle.edge = edge.edge;
        cycle.ref_ps = now;
        cycle.state = pins.state;
        cycles.push_back(cycle);
        start_conversion();
    } else {
        in.ref_clk = false;
        happened |= bit(Edge::ref_fall);
        if (!cycles.empty())
            cycles.back().valid = in.done && out.tdc_cal == 0;
        evaluate();
    }
}

// The clear ends with the reference edge. A start or stop that is high then sets its latch at
// once, so out of lock a word can read short, as the transistor TDC does.
void Loop::State::start_conversion()
{
    Conversion& c = conversion;
    c = Conversion{};
    c.active = true;
    c.mode = out.tdc_cal;
    c.clear = now;
    c.generation = ++conversion_generation;
    c.cycle = cycles.size() - 1;

    // stop already high, or rising within D of the clear
    if (c.mode <= 1) {
        if (div_at(now - tdc.delay_ps()))
            c.stop_candidate = now;
        else if (div_rise_after(now - tdc.delay_ps()) <= now)
            c.stop_candidate = div_rise_after(now - tdc.delay_ps()) + tdc.delay_ps();
    } else if (pins.phase[c.mode == 2 ? 3 : 4]) {
        c.stop_candidate = now;
    }

    const bool start_high = c.mode == 0 || (c.mode == 1 && pins.div) || (c.mode >= 2 && pins.phase[2]);
    if (start_high)
        conversion_start_seen();
}

// The samplers take the phases and the divider outputs at the start's instant.
void Loop::State::conversion_start_seen()
{
    Conversion& c = conversion;
    c.start = now;
    c.coarse = 0;
    for (int k = 0; k < 8; ++k)
        c.coarse |= static_cast<std::uint8_t>(pins.phase[k]) << k;
    c.div_s = (pins.div4 ? 2u : 0u) | (pins.div ? 1u : 0u);
    schedule(std::min(c.stop_candidate, c.start + tdc.early_ps()), Kind::stop_check, c.generation);
    if (c.stop_candidate < c.start + tdc.early_ps())
        schedule(std::max(now, c.stop_candidate), Kind::stop_check, c.generation);
}

void Loop::State::conversion_stop_seen(double stop)
{
    Conversion& c = conversion;
    c.stop_candidate = stop;
    if (!std::isnan(c.start))
        schedule(std::max(now, stop), Kind::stop_check, c.generation);
}

void Loop::State::check_stop(long tag)
{
    Conversion& c = conversion;
    if (tag != c.generation || c.resolved || std::isnan(c.start))
        return;
    const double stop = std::min(c.stop_candidate, c.start + tdc.early_ps());
    if (now < stop)
        return;
    c.resolved = true;
    c.count = tdc.count(stop - c.start);
    schedule(tdc.done_time(c.start, stop), Kind::done, c.generation);
}

void Loop::State::on_done(long tag)
{
    const Conversion& c = conversion;
    if (tag != c.generation)
        return;
    in.done = true;
    in.fine = tdc.fine_word(c.count);
    in.coarse = c.coarse;
    in.div_s = c.div_s;
    if (c.cycle < cycles.size()) {
        cycles[c.cycle].fine_count = c.count;
        cycles[c.cycle].inside = c.count > 0 && c.count < static_cast<unsigned>(params.tdc_stages);
    }
    happened |= bit(Edge::done_rise);
    evaluate();
}

// Loop
Loop::Loop(const Params& params, const Setup& setup) : Loop(params, setup, make_controller()) {}

Loop::Loop(const Params& params, const Setup& setup, std::unique_ptr<Logic> logic)
    : state_(std::make_unique<State>(params, setup, std::move(logic)))
{
    State& s = *state_;
    if (params.tdc_stages != 40)
        throw std::runtime_error("the controller takes 40 fine bits, the parameter file gives "
                                 + std::to_string(params.tdc_stages) + " stages");
    s.well_target = setup.start_well_code;
    s.ring.settle_well(0, setup.start_well_code);

    if (setup.warm) {
        s.following = false;
        s.in.bias_ok = true;
        s.ring.set_band(0, setup.warm_band);
        s.ring_band = setup.warm_band;
        s.ring.settle_well(0, setup.warm_code);
        s.well_target = setup.warm_code;

        // ring phase and divider count that put a divider edge where it is asked for
        const double cycles_per_ps = s.tuning.mhz(setup.warm_band, setup.warm_code) * 1e-6;
        const double crossing = s.reference.nominal_rise_ps(setup.align_edge) - setup.align_ps - params.div_delay_ps;
        if (crossing <= 0)
            throw std::runtime_error("warm start: the aligned divider edge would come before time zero");
        const double cycles = cycles_per_ps * crossing;
        const long whole = static_cast<long>(std::floor(cycles)) + 1;
        const int n = s.ratio();
        s.ring.start(0, whole - cycles);
        s.count = static_cast<int>(modulo(-whole, n));
        const bool high = s.count < n / 2;
        s.pins.div = s.in.div_clk = s.pins.div4 = high;
        s.div_history.push_back({0, high});
        s.set_phases();
    }
    s.evaluate();
}

Loop::~Loop() = default;

const Params& Loop::params() const { return state_->params; }
Reference& Loop::reference() { return state_->reference; }

void Loop::set_reset(bool asserted)
{
    state_->in.rst_n = !asserted;
    state_->evaluate();
}

double Loop::now_ps() const { return state_->now; }

void Loop::run_until(double time_ps)
{
    State& s = *state_;
    while (s.next_time() <= time_ps)
        s.process();
    s.ring.advance(time_ps);
    if (time_ps > s.now)
        s.now = time_ps;
}

bool Loop::run_until(const std::function<bool(const Loop&)>& condition, double limit_ps)
{
    State& s = *state_;
    while (s.next_time() <= limit_ps) {
        s.process();
        if (condition(*this))
            return true;
    }
    run_until(limit_ps);
    return false;
}

bool Loop::run_to(Edge edge, double limit_ps)
{
    return run_until([edge](const Loop& loop) { return (loop.state_->happened & bit(edge)) != 0; }, limit_ps);
}

void Loop::write_register(int address, std::uint32_t data, double limit_ps)
{
    State& s = *state_;
    s.in.bus_write = true;
    s.in.bus_addr = static_cast<unsigned>(address);
    s.in.bus_wdata = data;
    s.evaluate();
    const bool taken = run_to(Edge::ref_rise, s.now + limit_ps);
    s.in.bus_write = false;
    s.evaluate();
    if (!taken) {
        std::ostringstream message;
        message << "register write to " << address << " found no rising reference edge within " << limit_ps
                << " ps of " << s.now - limit_ps << " ps";
        throw std::runtime_error(message.str());
    }
}

std::uint32_t Loop::read_register(int address)
{
    State& s = *state_;
    s.in.bus_addr = static_cast<unsigned>(address);
    s.evaluate();
    return s.out.bus_rdata;
}

const Pins& Loop::pins() const { return state_->pins; }
double Loop::exact_code() const { return state_->out.code; }
double Loop::well_code() const { return state_->ring.well_code(state_->now); }
double Loop::ring_mhz() const { return state_->ring.running() ? state_->ring.mhz(state_->now) : 0; }
bool Loop::ring_running() const { return state_->ring.running(); }
const std::vector<double>& Loop::div_edges_ps() const { return state_->div_edges; }
std::size_t Loop::code_moves() const { return state_->code_moves; }

// The error of a cycle is final once a divider edge has come after it.
const std::vector<Cycle>& Loop::cycles() const
{
    const State& s = *state_;
    const std::vector<double>& edges = s.div_edges;
    std::size_t j = 0;
    for (Cycle& cycle : s.cycles) {
        while (j + 1 < edges.size() && edges[j + 1] <= cycle.ref_ps)
            ++j;
        double error = std::numeric_limits<double>::quiet_NaN();
        if (!edges.empty()) {
            error = cycle.ref_ps - edges[j];
            if (j + 1 < edges.size() && std::abs(cycle.ref_ps - edges[j + 1]) < std::abs(error))
                error = cycle.ref_ps - edges[j + 1];
        }
        cycle.error_ps = error;
    }
    return s.cycles;
}

std::string cycle_table(const std::vector<Cycle>& cycles)
{
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(3);
    for (const Cycle& cycle : cycles)
        out << cycle.edge << " " << cycle.code << " " << cycle.error_ps << " " << cycle.valid << " " << cycle.inside
            << "\n";
    return out.str();
}

}  // namespace codelock
