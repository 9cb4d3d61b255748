// Logic bench: the controller's loops closed around the loop model
#include "loop.hpp"
#include "params.hpp"
#include "reference.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstring>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace codelock;

namespace {

constexpr double ps_per_us = 1e6;
constexpr double lock_limit_us = 40;
constexpr double lor_limit_cycles = 4;

// sequencer states as STATUS reads them
constexpr unsigned state_search = 3;
constexpr unsigned state_track = 7;
constexpr unsigned state_manual = 10;

// register fields
struct Control {
    bool enable = false;
    bool out_enable = false;
    unsigned ratio = 16;
    bool manual = false;
    bool hold = false;
    bool preset = false;
};

std::uint32_t control_word(const Control& control)
{
    return std::uint32_t(control.enable) | std::uint32_t(control.out_enable) << 1
           | (control.ratio & 31u) << 2 | std::uint32_t(control.manual) << 7
           | std::uint32_t(control.hold) << 8 | std::uint32_t(control.preset) << 9;
}

struct Status {
    bool locked;
    bool lor;
    unsigned cal_fail;
    unsigned state;
};

Status status_fields(std::uint32_t word)
{
    return {bool(word & 1), bool(word >> 1 & 1), unsigned(word >> 2 & 3), unsigned(word >> 4 & 15)};
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...)
{
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// Pin activity between two points of a run.
struct Watch {
    Pins last{};
    bool started = false;
    int locked_rises = 0;
    int locked_falls = 0;
    int lor_rises = 0;
    int lor_falls = 0;
    int dco_starts = 0;
    int band_changes = 0;
    int code_changes = 0;
    int locked_with_lor = 0;
    double first_locked_ps = -1;
    double first_lor_ps = -1;
    double last_lor_fall_ps = -1;
    double last_locked_fall_ps = -1;

    void see(const Loop& loop)
    {
        const Pins& pins = loop.pins();
        if (pins.locked && pins.lor)
            ++locked_with_lor;
        if (!started) {
            last = pins;
            started = true;
            return;
        }
        const double now = loop.now_ps();
        if (pins.locked && !last.locked) {
            ++locked_rises;
            if (first_locked_ps < 0)
                first_locked_ps = now;
        }
        if (!pins.locked && last.locked) {
            ++locked_falls;
            last_locked_fall_ps = now;
        }
        if (pins.lor && !last.lor) {
            ++lor_rises;
            if (first_lor_ps < 0)
                first_lor_ps = now;
        }
        if (!pins.lor && last.lor) {
            ++lor_falls;
            last_lor_fall_ps = now;
        }
        if (pins.dco_en && !last.dco_en)
            ++dco_starts;
        if (pins.band != last.band)
            ++band_changes;
        if (pins.code != last.code)
            ++code_changes;
        last = pins;
    }
};

// Runs to an absolute time, watching every event.
void run_watched(Loop& loop, Watch& watch, double until_ps)
{
    watch.see(loop);
    loop.run_until([&](const Loop& l) { watch.see(l); return false; }, until_ps);
}

// Runs until the condition holds or the time is reached; true if it held.
bool run_watched_until(Loop& loop, Watch& watch, double until_ps,
                       const std::function<bool(const Loop&)>& condition)
{
    watch.see(loop);
    if (condition(loop))
        return true;
    return loop.run_until([&](const Loop& l) { watch.see(l); return condition(l); }, until_ps);
}

double ring_error_pct(const Loop& loop, unsigned ratio)
{
    const double target = ratio * loop.params().ref_mhz;
    return 100 * (loop.ring_mhz() - target) / target;
}

// Grid index of the first rising reference edge after a time.
long next_edge(Loop& loop, double after_ps)
{
    Reference& reference = loop.reference();
    return long(std::floor((after_ps - reference.first_rise_ps()) / reference.period_ps())) + 1;
}

// First rising reference edge after a time, with its grid index.
double rise_after(const Reference& reference, double after_ps, long& edge)
{
    double t = after_ps;
    for (int guard = 0; guard < 8; ++guard) {
        const auto transition = reference.next_transition(t);
        if (transition.level == Level::high && transition.edge >= 0) {
            edge = transition.edge;
            return transition.time_ps;
        }
        t = transition.time_ps;
    }
    throw std::runtime_error("no rising reference edge ahead");
}

// What a corner's calibrated lock at N = 16 leaves in the registers.
struct Operating {
    bool tried = false;
    bool valid = false;
    unsigned band = 0;
    unsigned code = 0;
    std::uint32_t gain = 0;
    std::uint32_t norm = 0;
    std::uint32_t bstep = 0;
};

struct Corner {
    std::string name;
    Params params;
    Operating operating;
};

struct Outcome {
    bool pass;
    std::string detail;
};

Outcome pass(const std::string& detail) { return {true, detail}; }
Outcome fail(const std::string& detail) { return {false, detail}; }

void release_reset(Loop& loop)
{
    loop.run_until(loop.now_ps() + 100e3);
    loop.set_reset(false);
    loop.run_until(loop.now_ps() + 100e3);
}

// Reset, then enable with the full start-up sequence.
std::unique_ptr<Loop> enabled_loop(const Corner& corner, unsigned ratio, const Setup& setup = {})
{
    auto loop = std::make_unique<Loop>(corner.params, setup);
    release_reset(*loop);
    loop->write_register(reg_ctrl, control_word({.enable = true, .out_enable = true, .ratio = ratio}));
    return loop;
}

Outcome lock_from_enable(Corner& corner, unsigned ratio);

const Operating& operating_point(Corner& corner)
{
    if (!corner.operating.tried)
        lock_from_enable(corner, 16);
    if (!corner.operating.valid)
        throw std::runtime_error("no operating point, lock_n16_" + corner.name + " did not pass");
    return corner.operating;
}

// Reset, then straight into tracking from the operating point, the code moved by an offset.
std::unique_ptr<Loop> preset_loop(Corner& corner, unsigned ratio, int code_offset = 0,
                                  const Setup& setup = {})
{
    const Operating& operating = operating_point(corner);
    auto loop = std::make_unique<Loop>(corner.params, setup);
    release_reset(*loop);

    // NORM first, so the gains scaled once preset is set come from it
    Control control{.ratio = ratio, .preset = true};
    loop->write_register(reg_norm, operating.norm);
    loop->write_register(reg_bstep, operating.bstep);
    loop->write_register(reg_ctrl, control_word(control));
    loop->write_register(reg_band, operating.band);
    loop->write_register(reg_code, unsigned(std::clamp(int(operating.code) + code_offset, 0, 255)));

    // The controller scales its gains from NORM while it is off in preset mode, so the enable
    // waits until GAIN holds still for eight cycles.
    const double period = loop->reference().period_ps();
    std::uint32_t gain = loop->read_register(reg_gain);
    for (int quiet = 0, waited = 0; quiet < 8; ++waited) {
        if (waited > 400)
            throw std::runtime_error("GAIN still moving 400 cycles after the preset");
        loop->run_until(loop->now_ps() + period);
        const std::uint32_t now = loop->read_register(reg_gain);
        quiet = now == gain && now != 0 ? quiet + 1 : 0;
        gain = now;
    }

    control.enable = true;
    control.out_enable = true;
    loop->write_register(reg_ctrl, control_word(control));
    return loop;
}

// Runs until `locked`, then on for a hold time; the outcome names both.
Outcome lock_and_hold(Loop& loop, double start_ps, double hold_us, double limit_us = lock_limit_us)
{
    Watch watch;
    const bool locked = run_watched_until(loop, watch, start_ps + limit_us * ps_per_us,
                                          [](const Loop& l) { return l.locked(); });
    if (!locked)
        return fail(format("no lock within %.0f us (state %u, cal_fail %u, band %u, code %u, ring %.2f MHz)",
                           limit_us, loop.state(), loop.cal_fail(), loop.band(), loop.code(),
                           loop.ring_mhz()));
    const double lock_us = (loop.now_ps() - start_ps) / ps_per_us;

    Watch held;
    run_watched(loop, held, loop.now_ps() + hold_us * ps_per_us);
    if (held.locked_falls > 0)
        return fail(format("locked at %.2f us, dropped %d times in the next %.0f us", lock_us,
                           held.locked_falls, hold_us));
    if (watch.lor_rises + held.lor_rises > 0)
        return fail(format("locked at %.2f us, lor rose %d times with the reference running", lock_us,
                           watch.lor_rises + held.lor_rises));
    if (loop.cal_fail() != 0)
        return fail(format("locked at %.2f us with cal_fail %u", lock_us, loop.cal_fail()));
    return pass(format("locked at %.2f us, held %.0f us", lock_us, hold_us));
}

// Mean code over the last cycles, rounded.
unsigned settled_code(const Loop& loop, std::size_t count)
{
    const auto& cycles = loop.cycles();
    if (cycles.empty())
        return loop.code();
    const std::size_t first = cycles.size() > count ? cycles.size() - count : 0;
    double sum = 0;
    for (std::size_t i = first; i < cycles.size(); ++i)
        sum += cycles[i].code;
    return unsigned(std::lround(sum / double(cycles.size() - first)));
}

// Cases

Outcome lock_from_enable(Corner& corner, unsigned ratio)
{
    if (ratio == 16)
        corner.operating.tried = true;
    auto loop = enabled_loop(corner, ratio);
    const double start = loop->now_ps();
    Outcome outcome = lock_and_hold(*loop, start, 10);
    if (!outcome.pass)
        return outcome;

    const double error = ring_error_pct(*loop, ratio);
    if (std::abs(error) > 0.05)
        return fail(outcome.detail + format(", ring %.3f%% off N times the reference", error));
    if (loop->pins().ratio != ratio)
        return fail(outcome.detail + format(", ratio pin %u", loop->pins().ratio));

    if (ratio == 16) {
        Operating& operating = corner.operating;
        operating.band = loop->band();
        operating.code = settled_code(*loop, 64);
        operating.gain = loop->read_register(reg_gain);
        operating.norm = loop->read_register(reg_norm);
        operating.bstep = loop->read_register(reg_bstep);
        operating.valid = true;
        outcome.detail += format(", band %u code %u, NORM 0x%08x BSTEP 0x%04x GAIN 0x%06x", operating.band,
                                 operating.code, operating.norm, operating.bstep, operating.gain);
    }
    return outcome;
}

// The tracking loop started with the ring off its table by a factor.
Outcome pull_in(Corner& corner, double scale)
{
    Setup setup;
    setup.frequency_scale = scale;
    auto loop = preset_loop(corner, 16, 0, setup);
    return lock_and_hold(*loop, loop->now_ps(), 10);
}

// Lock from enable with the divider started at an eighth of its cycle.
Outcome phase_at_enable(Corner& corner, int eighth)
{
    Setup setup;
    setup.divider_start_count = eighth * 2;
    auto loop = enabled_loop(corner, 16, setup);
    return lock_and_hold(*loop, loop->now_ps(), 10);
}

// Filter twelve codes below its operating code, reference 0.2 of a ring period late.
Outcome frequency_against_phase(Corner& corner)
{
    auto loop = preset_loop(corner, 16, -12);
    const double start = loop->now_ps();
    const double late = 0.2 * 1e6 / (16 * corner.params.ref_mhz);
    loop->reference().step(next_edge(*loop, start), late);
    return lock_and_hold(*loop, start, 20);
}

// Ring frequency from the parameter table, quadratic through a band's points.
double table_mhz(const Params& params, unsigned band, double code)
{
    const auto& points = params.bands.at(int(band));
    if (points.size() < 3)
        return points[0].mhz + (code - points[0].code) * (points[1].mhz - points[0].mhz) /
                                   (points[1].code - points[0].code);
    std::size_t first = 0;
    while (first + 3 < points.size() && code > points[first + 1].code)
        ++first;
    double mhz = 0;
    for (std::size_t i = first; i < first + 3; ++i) {
        double term = points[i].mhz;
        for (std::size_t j = first; j < first + 3; ++j)
            if (j != i)
                term *= (code - points[j].code) / (points[i].code - points[j].code);
        mhz += term;
    }
    return mhz;
}


// The ring is scaled so that the operating band locks a few codes from one end, and starts warm
// with its divider on the reference. The reference's frequency is then ramped past that end, held
// for 40 cycles after the carry and ramped back. We keep the reference within a period of its grid,
// because the model's reference finds its edges near their grid points, so the ramp is 0.3% at most
// and the margin to the end is 40% of it.
Outcome band_carry(Corner& corner, int direction)
{
    const Operating& operating = operating_point(corner);
    const Params& params = corner.params;
    const unsigned band = operating.band;
    const double target_mhz = 16 * params.ref_mhz;
    const double slope = (table_mhz(params, band, 255) - table_mhz(params, band, 0)) / 255;
    const double codes = std::min(25.0, 0.003 * target_mhz / slope);
    const unsigned lock_code = unsigned(std::lround(direction > 0 ? 0.4 * codes : 255 - 0.4 * codes));

    Setup setup;
    setup.frequency_scale = target_mhz / table_mhz(params, band, lock_code);
    setup.warm = true;
    setup.warm_ratio = 16;
    setup.warm_band = int(band);
    setup.warm_code = lock_code;
    setup.align_edge = 4;
    Corner scaled = corner;
    scaled.operating.code = lock_code;
    auto loop = preset_loop(scaled, 16, 0, setup);
    Outcome locked = lock_and_hold(*loop, loop->now_ps(), 2);
    if (!locked.pass)
        return fail("before the carry: " + locked.detail);
    if (loop->band() != band)
        return fail(format("carried to band %u before the ramp, code %u", loop->band(), lock_code));

    // Band up is a slower ring, so the reference slows down for it.
    Reference& reference = loop->reference();
    const double full = direction * codes * slope / target_mhz * reference.period_ps();
    const int ramp = 150;
    Watch watch;
    int cycle = 0;
    int carried = -1;
    int down_from = -1;
    double shift = 0;
    while (down_from < 0 || cycle < down_from + ramp) {
        if (carried < 0 && loop->band() != band)
            carried = cycle;
        if (down_from < 0 && (cycle >= ramp + 200 || (carried >= 0 && cycle >= std::max(carried, ramp) + 40)))
            down_from = cycle;
        if (down_from >= 0)
            shift = full * (1 - double(cycle - down_from) / ramp);
        else
            shift = full * std::min(1.0, double(cycle) / ramp);

        long edge = 0;
        const double rise = rise_after(reference, loop->now_ps(), edge);
        reference.step(edge + 1, shift);
        run_watched(*loop, watch, rise + 1);
        ++cycle;
    }
    run_watched(*loop, watch, loop->now_ps() + 5 * ps_per_us);

    const int expected = int(band) + direction;
    if (carried < 0)
        return fail(format("no carry from band %u at code %u over a ramp of %.0f codes, code %u", band, lock_code,
                           codes, loop->code()));
    std::string detail = format("band %u to %u at cycle %d of a %.0f-code ramp %s from code %u, steps 0x%04x", band,
                                loop->band(), carried, codes, direction > 0 ? "slower" : "faster", lock_code,
                                operating.bstep);
    if (int(loop->band()) != expected || watch.band_changes != 1)
        return fail(detail + format(", %d band changes, expected one to %d", watch.band_changes, expected));
    if (watch.locked_falls > 0)
        return fail(detail + format(", locked dropped %d times", watch.locked_falls));
    if (!loop->locked())
        return fail(detail + ", not locked at the end");
    return pass(detail + ", locked held");
}

// Closed-loop -3 dB bandwidth from a phase-modulated reference.
struct Fit {
    double magnitude;
    double phase;
};

Fit fit_sine(const std::vector<double>& times, const std::vector<double>& values, double mhz)
{
    // values = c0 + c1 t + a sin + b cos, least squares by the normal equations
    const double omega = 2 * M_PI * mhz * 1e-6;
    double matrix[4][5] = {};
    const double t0 = times.front();
    for (std::size_t i = 0; i < times.size(); ++i) {
        const double t = times[i] - t0;
        const double basis[4] = {1, t * 1e-6, std::sin(omega * times[i]), std::cos(omega * times[i])};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c)
                matrix[r][c] += basis[r] * basis[c];
            matrix[r][4] += basis[r] * values[i];
        }
    }
    for (int p = 0; p < 4; ++p) {
        int best = p;
        for (int r = p + 1; r < 4; ++r)
            if (std::abs(matrix[r][p]) > std::abs(matrix[best][p]))
                best = r;
        std::swap(matrix[p], matrix[best]);
        for (int r = 0; r < 4; ++r) {
            if (r == p)
                continue;
            const double factor = matrix[r][p] / matrix[p][p];
            for (int c = p; c < 5; ++c)
                matrix[r][c] -= factor * matrix[p][c];
        }
    }
    const double a = matrix[2][4] / matrix[2][2];
    const double b = matrix[3][4] / matrix[3][3];
    return {std::hypot(a, b), std::atan2(b, a)};
}

Outcome bandwidth(Corner& corner)
{
    auto loop = preset_loop(corner, 16);
    Outcome locked = lock_and_hold(*loop, loop->now_ps(), 2);
    if (!locked.pass)
        return fail("before the modulation: " + locked.detail);

    Reference& reference = loop->reference();
    const double period = reference.period_ps();
    const double amplitude = 100;
    const std::vector<double> frequencies = {0.5, 1.0, 1.6, 2.0, 2.4, 2.8, 3.2, 3.6, 4.4, 6.0};
    std::vector<double> gains;
    std::string table;
    for (double mhz : frequencies) {
        reference.modulate(amplitude, mhz);
        const double settle_end = loop->now_ps() + 2 * ps_per_us;
        loop->run_until(settle_end);
        const double window = std::ceil(4.0 * mhz) / mhz * ps_per_us;
        const std::size_t first_div = loop->div_edges_ps().size();
        loop->run_until(settle_end + window);

        // both edge sets against the nominal grid
        std::vector<double> ref_times, ref_offsets, div_times, div_offsets;
        for (long edge = next_edge(*loop, settle_end); reference.nominal_rise_ps(edge) < settle_end + window;
             ++edge) {
            const double nominal = reference.nominal_rise_ps(edge);
            long found = 0;
            const double rise = rise_after(reference, nominal - period / 2, found);
            ref_times.push_back(nominal);
            ref_offsets.push_back(rise - nominal);
        }
        const auto& div_edges = loop->div_edges_ps();
        for (std::size_t i = first_div; i < div_edges.size(); ++i) {
            const double t = div_edges[i];
            const double nominal = reference.nominal_rise_ps(next_edge(*loop, t - period / 2));
            div_times.push_back(nominal);
            div_offsets.push_back(t - nominal);
        }
        if (ref_times.size() < 16 || div_times.size() < 16)
            return fail(format("too few edges at %.1f MHz", mhz));
        const Fit in = fit_sine(ref_times, ref_offsets, mhz);
        const Fit out = fit_sine(div_times, div_offsets, mhz);
        if (in.magnitude < 0.5 * amplitude)
            return fail(format("reference modulation reads %.1f ps against %.0f", in.magnitude, amplitude));
        gains.push_back(out.magnitude / in.magnitude);
        table += format(" %.1f:%.2f", mhz, gains.back());
    }
    reference.modulate(0, 1);

    // last fall through -3 dB, interpolated in dB over log frequency
    const double half = 1 / std::sqrt(2.0);
    double found = -1;
    for (std::size_t i = gains.size() - 1; i > 0; --i) {
        if (gains[i - 1] >= half && gains[i] < half) {
            const double x0 = std::log(frequencies[i - 1]), x1 = std::log(frequencies[i]);
            const double y0 = 20 * std::log10(gains[i - 1]), y1 = 20 * std::log10(gains[i]);
            found = std::exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0));
            break;
        }
    }
    if (found < 0)
        return fail("no fall through -3 dB between 0.5 and 6 MHz, |H|" + table);
    const std::string detail = format("bandwidth %.2f MHz, |H|", found) + table;
    if (found < 2.4 || found > 3.6)
        return fail(detail + ", outside 2.4 to 3.6 MHz");
    return pass(detail);
}

// Lock needs 64 consecutive words inside +-4 steps. One edge in 32 moved by 8.5 steps must keep
// `locked` low, and it must rise once the edges are left alone.
Outcome lock_needs_consecutive_words(Corner& corner)
{
    auto loop = preset_loop(corner, 16);
    const double start = loop->now_ps();
    Reference& reference = loop->reference();
    const double period = reference.period_ps();
    const double moved = 8.5 * corner.params.tdc_step_ps;
    const long first = next_edge(*loop, loop->now_ps()) + 1;
    const int count = 25;
    for (int i = 0; i < count; ++i)
        reference.shift(first + 32 * i, moved);

    Watch watch;
    const double last_moved = reference.nominal_rise_ps(first + 32 * (count - 1));
    run_watched(*loop, watch, last_moved + period / 2);
    const std::string detail = format("%d edges moved %.0f ps, one in 32", count, moved);
    if (watch.locked_rises > 0 || loop->locked())
        return fail(detail + format(", locked rose %.2f us after enable", (watch.first_locked_ps - start) / ps_per_us));
    Outcome after = lock_and_hold(*loop, loop->now_ps(), 2, 10);
    if (!after.pass)
        return fail(detail + ", then " + after.detail);
    return pass(detail + " kept locked low, then " + after.detail);
}

// Unlock needs four words outside +-16 steps. Edges moved by 25 steps with alternating sign, so
// the loop's own answer stays small, must keep `locked` through three and drop it after four.
Outcome unlock_needs_four_words(Corner& corner)
{
    auto loop = preset_loop(corner, 16);
    Outcome locked = lock_and_hold(*loop, loop->now_ps(), 2);
    if (!locked.pass)
        return fail("before the moves: " + locked.detail);

    Reference& reference = loop->reference();
    const double moved = 25 * corner.params.tdc_step_ps;
    std::string detail;
    for (int run : {3, 4}) {
        const long first = next_edge(*loop, loop->now_ps()) + 1;
        for (int i = 0; i < run; ++i)
            reference.shift(first + i, i % 2 ? -moved : moved);
        Watch watch;
        run_watched(*loop, watch, reference.nominal_rise_ps(first + run + 4));
        detail += format("%s%d edges moved %.0f ps: %s", detail.empty() ? "" : ", ", run, moved,
                         watch.locked_falls > 0 ? "dropped" : "held");
        if ((run == 3) != (watch.locked_falls == 0))
            return fail(detail);
        Outcome again = lock_and_hold(*loop, loop->now_ps(), 1, 10);
        if (!again.pass)
            return fail(detail + ", then " + again.detail);
    }
    return pass(detail);
}

// Calibration that cannot succeed: cal_fail must read the cause and `locked` never rise.
Outcome calibration_fails(const Params& params, const Setup& setup, unsigned expected, double limit_us,
                          int expected_starts = 0)
{
    Corner corner{"tt", params, {}};
    auto loop = enabled_loop(corner, 16, setup);
    Watch watch;
    run_watched_until(*loop, watch, loop->now_ps() + limit_us * ps_per_us,
                      [](const Loop& l) { return l.cal_fail() != 0; });
    const unsigned seen = loop->cal_fail();
    run_watched(*loop, watch, loop->now_ps() + 5 * ps_per_us);

    std::string detail = format("cal_fail %u (expected %u), state %u, %d ring starts", seen, expected,
                                loop->state(), watch.dco_starts);
    if (seen != expected || loop->cal_fail() != expected)
        return fail(detail);
    if (watch.locked_rises > 0)
        return fail(detail + ", but locked rose");
    if (expected_starts > 0 && watch.dco_starts != expected_starts)
        return fail(detail + format(", expected %d", expected_starts));
    return pass(detail);
}

// Reference loss while tracking, and its return.
enum class Loss { stuck_low, stuck_high, runts };

Outcome reference_loss(Corner& corner, Loss kind, int eighth)
{
    auto loop = preset_loop(corner, 16);
    Outcome locked = lock_and_hold(*loop, loop->now_ps(), 2);
    if (!locked.pass)
        return fail("before the loss: " + locked.detail);

    // stop point in the divider cycle
    Reference& reference = loop->reference();
    const double period = reference.period_ps();
    if (!loop->run_to(Edge::div_rise, loop->now_ps() + period * 2))
        return fail("no divider edge in lock");
    double stop = loop->now_ps() + eighth * period / 8 + 1;
    if (kind != Loss::stuck_low) {
        // just after a rising edge, so no extra edge is made
        const long edge = next_edge(*loop, loop->now_ps());
        stop = reference.nominal_rise_ps(edge) + 2000;
    }
    const long first_missing = next_edge(*loop, stop);
    const double missing_ps = reference.nominal_rise_ps(first_missing);
    if (kind == Loss::runts)
        reference.runts(stop, 500);
    else
        reference.stop(stop, kind == Loss::stuck_high ? Level::high : Level::low);

    // A clock stuck low comes back on its own grid, the others a quarter period early.
    const double back = missing_ps + 20 * period - (kind == Loss::stuck_low ? 0 : period / 4);
    reference.resume(back);

    Watch watch;
    run_watched(*loop, watch, missing_ps);
    const unsigned code_at_loss = loop->code();
    const unsigned band_at_loss = loop->band();
    run_watched(*loop, watch, back);
    std::string detail;
    if (watch.first_lor_ps < 0)
        return fail("lor never rose during 20 missing cycles");
    const double cycles = (watch.first_lor_ps - missing_ps) / period;
    detail = format("lor %.2f cycles after the first missing edge", cycles);
    if (cycles > lor_limit_cycles)
        return fail(detail + format(", over %.0f", lor_limit_cycles));
    if (loop->code() != code_at_loss || loop->band() != band_at_loss)
        return fail(detail + format(", code %u to %u, band %u to %u during the loss", code_at_loss, loop->code(),
                                    band_at_loss, loop->band()));
    if (watch.locked_with_lor > 0)
        return fail(detail + ", locked high with lor");

    // return, with the code held over the first eight good edges
    Watch after;
    run_watched(*loop, after, back + 7.5 * period);
    if (loop->code() != code_at_loss || loop->band() != band_at_loss)
        return fail(detail + format(", code %u to %u within eight edges of the return", code_at_loss, loop->code()));
    const bool cleared = run_watched_until(*loop, after, back + 2 * ps_per_us,
                                           [](const Loop& l) { return !l.lor(); });
    if (!cleared)
        return fail(detail + ", lor still set 2 us after the return");
    const double cleared_ps = after.last_lor_fall_ps >= 0 ? after.last_lor_fall_ps : loop->now_ps();
    detail += format(", cleared %.1f cycles after the return", (cleared_ps - back) / period);
    Outcome relock = lock_and_hold(*loop, back, 5);
    if (!relock.pass)
        return fail(detail + ", after the return: " + relock.detail);
    if (after.locked_with_lor > 0)
        return fail(detail + ", locked high with lor after the return");
    return pass(detail + ", " + relock.detail + " after the return");
}

// Runs from enable into the band search.
bool into_band_search(Loop& loop, Watch& watch, double limit_ps)
{
    return run_watched_until(loop, watch, limit_ps, [&](const Loop& l) {
        return l.state() == state_search && watch.band_changes >= 2;
    });
}

Outcome loss_in_band_search(Corner& corner)
{
    auto loop = enabled_loop(corner, 16);
    const double start = loop->now_ps();
    Watch watch;
    if (!into_band_search(*loop, watch, start + 20 * ps_per_us))
        return fail("no band search seen within 20 us of enable");

    Reference& reference = loop->reference();
    const double period = reference.period_ps();
    const double stop = loop->now_ps() + period / 3;
    const long first_missing = next_edge(*loop, stop);
    const double missing_ps = reference.nominal_rise_ps(first_missing);
    const double back = missing_ps + 20 * period - period / 4;
    reference.stop(stop, Level::low);
    reference.resume(back);

    Watch loss;
    run_watched(*loop, loss, missing_ps);
    const unsigned band_at_loss = loop->band();
    run_watched(*loop, loss, back);
    if (loss.first_lor_ps < 0)
        return fail(format("lor never rose during 20 missing cycles, band %u", loop->band()));
    const double cycles = (loss.first_lor_ps - missing_ps) / period;
    std::string detail = format("lor %.2f cycles after the first missing edge", cycles);
    if (cycles > lor_limit_cycles + 1)
        return fail(detail + format(", over %.0f", lor_limit_cycles + 1));
    if (loop->band() != band_at_loss)
        return fail(detail + format(", band %u to %u during the loss", band_at_loss, loop->band()));

    Outcome relock = lock_and_hold(*loop, back, 5);
    if (!relock.pass)
        return fail(detail + ", after the return: " + relock.detail);
    return pass(detail + ", " + relock.detail + " after the return");
}

Outcome enable_toggled(Corner& corner)
{
    auto loop = enabled_loop(corner, 16);
    Watch watch;
    if (!into_band_search(*loop, watch, loop->now_ps() + 20 * ps_per_us))
        return fail("no band search seen within 20 us of enable");

    loop->write_register(reg_ctrl, control_word({.enable = false, .ratio = 16}));
    loop->run_until(loop->now_ps() + 1 * ps_per_us);
    const Pins& pins = loop->pins();
    if (pins.dco_en || pins.out_en || pins.locked || pins.cal_fail != 0)
        return fail(format("1 us after enable fell: dco_en %d out_en %d locked %d cal_fail %u", pins.dco_en,
                           pins.out_en, pins.locked, pins.cal_fail));

    loop->write_register(reg_ctrl, control_word({.enable = true, .out_enable = true, .ratio = 16}));
    Outcome relock = lock_and_hold(*loop, loop->now_ps(), 5);
    if (!relock.pass)
        return fail("after enable rose again: " + relock.detail);
    const double error = ring_error_pct(*loop, 16);
    if (std::abs(error) > 0.05)
        return fail(relock.detail + format(", ring %.3f%% off", error));
    return pass("ring off while disabled, " + relock.detail + " after enable rose again");
}

Outcome ratio_changed(Corner& corner)
{
    auto loop = enabled_loop(corner, 16);
    Outcome locked = lock_and_hold(*loop, loop->now_ps(), 2);
    if (!locked.pass)
        return fail("at N 16: " + locked.detail);

    loop->write_register(reg_ctrl, control_word({.enable = true, .out_enable = true, .ratio = 18}));
    const double change = loop->now_ps();
    Watch watch;
    run_watched_until(*loop, watch, change + lock_limit_us * ps_per_us,
                      [&](const Loop& l) { return watch.locked_falls > 0 || !l.locked(); });
    Outcome relock = lock_and_hold(*loop, change, 10);
    if (!relock.pass)
        return fail("at N 18: " + relock.detail);
    if (loop->pins().ratio != 18)
        return fail(relock.detail + format(", ratio pin %u", loop->pins().ratio));
    const double error = ring_error_pct(*loop, 18);
    if (std::abs(error) > 0.05)
        return fail(relock.detail + format(", ring %.3f%% off 720 MHz", error));
    return pass(format("N 16 to 18: %s, ring %.2f MHz", relock.detail.c_str(), loop->ring_mhz()));
}

Outcome registers(Corner& corner)
{
    Loop loop(corner.params);
    release_reset(loop);
    std::vector<std::string> faults;
    // BAND and CODE read the pins, which follow a write one reference cycle later.
    auto settle = [&] { loop.run_until(loop.now_ps() + 2 * loop.reference().period_ps()); };
    auto expect = [&](const char* what, std::uint32_t read, std::uint32_t want) {
        if (read != want)
            faults.push_back(format("%s read 0x%08x, expected 0x%08x", what, read, want));
    };

    const Status idle = status_fields(loop.read_register(reg_status));
    if (idle.locked || idle.lor || idle.cal_fail != 0)
        faults.push_back(format("STATUS after reset: locked %d lor %d cal_fail %u", idle.locked, idle.lor,
                                idle.cal_fail));

    // control, with the loop left disabled
    const std::uint32_t control = control_word({.out_enable = true, .ratio = 14, .manual = true, .hold = true});
    loop.write_register(reg_ctrl, control);
    expect("CTRL", loop.read_register(reg_ctrl) & 0x3ff, control);
    if (loop.pins().ratio != 14)
        faults.push_back(format("ratio pin %u after CTRL ratio 14", loop.pins().ratio));

    // every writable field, twice with complementary patterns
    struct Field {
        const char* name;
        int address;
        std::uint32_t mask;
    };
    const Field fields[] = {
        {"GAIN", reg_gain, 0x00ffffff}, {"BAND", reg_band, 0x7f},      {"CODE", reg_code, 0xff},
        {"NORM", reg_norm, 0x1fffffff}, {"BSTEP", reg_bstep, 0xffff},
    };
    loop.write_register(reg_ctrl, control_word({.ratio = 14, .hold = true, .preset = true}));
    for (std::uint32_t pattern : {0xa5a5a5a5u, 0x5a5a5a5au}) {
        for (const Field& field : fields) {
            loop.write_register(field.address, pattern);
            settle();
            expect(field.name, loop.read_register(field.address) & field.mask, pattern & field.mask);
        }
    }

    // status is read only
    const std::uint32_t status = loop.read_register(reg_status);
    loop.write_register(reg_status, 0xffffffff);
    expect("STATUS after a write", loop.read_register(reg_status), status);

    // Band and code are taken only in manual or preset mode. While disabled, the pins show them in
    // preset mode alone.
    loop.write_register(reg_ctrl, control_word({.ratio = 14, .hold = true, .preset = true}));
    loop.write_register(reg_band, 0x21);
    loop.write_register(reg_code, 0x42);
    loop.write_register(reg_ctrl, control_word({.ratio = 14, .hold = true}));
    loop.write_register(reg_band, 0x13);
    loop.write_register(reg_code, 0x99);
    loop.write_register(reg_ctrl, control_word({.ratio = 14, .hold = true, .preset = true}));
    settle();
    expect("BAND written outside manual and preset mode", loop.read_register(reg_band) & 0x7f, 0x21);
    expect("CODE written outside manual and preset mode", loop.read_register(reg_code) & 0xff, 0x42);

    // manual mode drives the pins once the ring runs
    loop.write_register(reg_ctrl, control_word({.enable = true, .ratio = 16, .manual = true}));
    if (!loop.run_until([](const Loop& l) { return l.state() == state_manual; }, loop.now_ps() + 5 * ps_per_us))
        faults.push_back(format("no manual state within 5 us of enable, state %u", loop.state()));
    loop.write_register(reg_band, 0x2b);
    loop.write_register(reg_code, 0x6c);
    loop.run_until(loop.now_ps() + 100e3);
    expect("band pin in manual mode", loop.band(), 0x2b);
    expect("code pin in manual mode", loop.code(), 0x6c);
    expect("BAND in manual mode", loop.read_register(reg_band) & 0x7f, 0x2b);

    if (!faults.empty()) {
        std::string detail = faults.front();
        for (std::size_t i = 1; i < faults.size(); ++i)
            detail += "; " + faults[i];
        return fail(detail);
    }
    return pass("every field read back, STATUS read only, BAND and CODE taken in manual and preset mode alone");
}

// The preset's gains against the calibration's, from the same NORM.
Outcome preset_gains(Corner& corner)
{
    // NORM written after preset, and enable at once: tracking must wait for gains from this NORM
    const Operating& operating = operating_point(corner);
    Loop loop(corner.params);
    release_reset(loop);
    Control control{.ratio = 16, .preset = true};
    loop.write_register(reg_ctrl, control_word(control));
    loop.write_register(reg_band, operating.band);
    loop.write_register(reg_code, operating.code);
    loop.write_register(reg_norm, operating.norm);
    loop.write_register(reg_bstep, operating.bstep);
    control.enable = true;
    loop.write_register(reg_ctrl, control_word(control));

    const double limit = loop.now_ps() + 10 * ps_per_us;
    while (loop.state() != state_track && loop.now_ps() < limit)
        loop.run_until(loop.now_ps() + loop.reference().period_ps());
    const std::uint32_t gain = loop.read_register(reg_gain) & 0x00ffffff;
    const std::uint32_t want = corner.operating.gain & 0x00ffffff;
    if (loop.state() != state_track)
        return fail(format("not tracking 10 us after enable (state %u)", loop.state()));
    if (gain != want)
        return fail(format("GAIN 0x%06x when tracking began, 0x%06x after calibration", gain, want));
    return pass(format("GAIN 0x%06x from both", gain));
}

// `lor` and `locked` must follow a loss with no reference edge at all.
Outcome pins_without_reference(Corner& corner)
{
    auto loop = preset_loop(corner, 16);
    Outcome locked = lock_and_hold(*loop, loop->now_ps(), 2);
    if (!locked.pass)
        return fail("before the loss: " + locked.detail);

    Reference& reference = loop->reference();
    const double period = reference.period_ps();
    const double stop = loop->now_ps() + period / 2;
    const double missing_ps = reference.nominal_rise_ps(next_edge(*loop, stop));
    reference.stop(stop, Level::low);

    Watch watch;
    run_watched(*loop, watch, missing_ps + 10 * period);
    const Pins first = loop->pins();
    run_watched(*loop, watch, missing_ps + 10 * period + 10 * ps_per_us);
    const Pins later = loop->pins();
    std::string detail = format("after 10 cycles lor %d locked %d, after 10 us more lor %d locked %d", first.lor,
                                first.locked, later.lor, later.locked);
    if (!first.lor || first.locked || !later.lor || later.locked || watch.lor_falls > 0 || watch.locked_rises > 0)
        return fail(detail);
    return pass(detail);
}

// Known misses, one `case reason` a line

std::map<std::string, std::string> read_misses(const std::string& path, const std::set<std::string>& names)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open the list of known misses");
    std::map<std::string, std::string> misses;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto hash = line.find('#');
        std::istringstream words(line.substr(0, hash));
        std::string name, reason, word;
        if (!(words >> name))
            continue;
        while (words >> word)
            reason += (reason.empty() ? "" : " ") + word;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (!names.count(name))
            throw std::runtime_error(where + "no case named " + name);
        if (reason.empty())
            throw std::runtime_error(where + name + " is listed without a reason");
        misses[name] = reason;
    }
    return misses;
}

struct Case {
    std::string name;
    std::function<Outcome()> run;
};

}  // namespace

int main(int argc, char** argv)
{
    std::string params_dir, misses_path, only;
    bool list = false;
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        if (arg == "--params" && i + 1 < argc)
            params_dir = argv[++i];
        else if (arg == "--misses" && i + 1 < argc)
            misses_path = argv[++i];
        else if (arg == "--only" && i + 1 < argc)
            only = argv[++i];
        else if (arg == "--list")
            list = true;
        else {
            std::fprintf(stderr, "usage: %s --params DIR --misses FILE [--only NAME] [--list]\n", argv[0]);
            return 2;
        }
    }
    if (params_dir.empty() || misses_path.empty()) {
        std::fprintf(stderr, "%s: --params and --misses are required\n", argv[0]);
        return 2;
    }

    // corners
    std::vector<Corner> corners;
    try {
        for (const char* name : {"tt", "ss", "ff"}) {
            Corner corner{name, read_params(params_dir + "/params_" + name + ".txt"), {}};
            if (corner.params.corner != name)
                throw ParamError(params_dir + "/params_" + name + ".txt: corner is '" + corner.params.corner + "'");
            corners.push_back(std::move(corner));
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }
    Corner& tt = corners[0];

    // case list; the N = 16 locks come first, because later cases start from their operating point
    std::vector<Case> cases;
    for (Corner& corner : corners)
        for (unsigned ratio : {16u, 14u, 18u})
            cases.push_back({format("lock_n%u_%s", ratio, corner.name.c_str()),
                             [&corner, ratio] { return lock_from_enable(corner, ratio); }});
    for (Corner& corner : corners) {
        cases.push_back({"pull_in_fast_" + corner.name, [&corner] { return pull_in(corner, 1.015); }});
        cases.push_back({"pull_in_slow_" + corner.name, [&corner] { return pull_in(corner, 0.985); }});
    }
    for (int eighth = 0; eighth < 8; ++eighth)
        cases.push_back({format("phase_%d_eighths_tt", eighth), [&tt, eighth] { return phase_at_enable(tt, eighth); }});
    for (Corner& corner : corners)
        cases.push_back({"frequency_against_phase_" + corner.name,
                         [&corner] { return frequency_against_phase(corner); }});
    for (Corner& corner : corners) {
        cases.push_back({"band_carry_up_" + corner.name, [&corner] { return band_carry(corner, +1); }});
        cases.push_back({"band_carry_down_" + corner.name, [&corner] { return band_carry(corner, -1); }});
    }
    for (Corner& corner : corners)
        cases.push_back({"bandwidth_" + corner.name, [&corner] { return bandwidth(corner); }});

    cases.push_back({"cal_fail_no_band", [&tt] {
                         Setup setup;
                         setup.frequency_scale = 0.5;
                         return calibration_fails(tt.params, setup, 1, 100);
                     }});
    cases.push_back({"cal_fail_k_range", [&tt] {
                         // a vernier step of 60 ps puts K near 3.3 steps, below 4
                         Params params = tt.params;
                         params.tdc_step_ps = 60;
                         params.tdc_d_ps = 20 * 60;
                         return calibration_fails(params, {}, 2, 100);
                     }});
    cases.push_back({"cal_fail_ring_dead", [&tt] {
                         Setup setup;
                         setup.ring_starts = false;
                         return calibration_fails(tt.params, setup, 3, 20, 3);
                     }});

    for (Corner* corner : {&corners[0], &corners[2]}) {
        for (int eighth = 0; eighth < 8; ++eighth)
            cases.push_back({format("lost_low_%d_eighths_%s", eighth, corner->name.c_str()),
                             [corner, eighth] { return reference_loss(*corner, Loss::stuck_low, eighth); }});
        cases.push_back({"lost_high_" + corner->name, [corner] { return reference_loss(*corner, Loss::stuck_high, 0); }});
        cases.push_back({"lost_runts_" + corner->name, [corner] { return reference_loss(*corner, Loss::runts, 0); }});
    }
    for (Corner& corner : corners)
        cases.push_back({"lost_in_band_search_" + corner.name, [&corner] { return loss_in_band_search(corner); }});
    cases.push_back({"pins_without_reference_tt", [&tt] { return pins_without_reference(tt); }});
    cases.push_back({"enable_toggled_in_search_tt", [&tt] { return enable_toggled(tt); }});
    cases.push_back({"ratio_changed_in_lock_tt", [&tt] { return ratio_changed(tt); }});
    for (Corner& corner : corners) {
        cases.push_back({"lock_needs_64_words_" + corner.name, [&corner] { return lock_needs_consecutive_words(corner); }});
        cases.push_back({"unlock_needs_4_words_" + corner.name, [&corner] { return unlock_needs_four_words(corner); }});
    }
    cases.push_back({"registers", [&tt] { return registers(tt); }});
    cases.push_back({"preset_gains_tt", [&tt] { return preset_gains(tt); }});

    std::set<std::string> names;
    for (const Case& c : cases)
        names.insert(c.name);
    if (list) {
        for (const Case& c : cases)
            std::printf("%s\n", c.name.c_str());
        return 0;
    }
    std::map<std::string, std::string> misses;
    try {
        misses = read_misses(misses_path, names);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 2;
    }

    // run
    int run = 0, failed = 0, unlisted = 0, listed_passes = 0;
    for (const Case& c : cases) {
        if (!only.empty() && c.name != only)
            continue;
        Outcome outcome{false, ""};
        try {
            outcome = c.run();
        } catch (const std::exception& error) {
            outcome = fail(std::string("stopped: ") + error.what());
        }
        ++run;
        const auto listed = misses.find(c.name);
        const char* verdict = outcome.pass ? "pass" : listed != misses.end() ? "miss" : "FAIL";
        if (!outcome.pass) {
            ++failed;
            if (listed == misses.end())
                ++unlisted;
        }
        std::printf("%-30s %-4s %s\n", c.name.c_str(), verdict, outcome.detail.c_str());
        if (!outcome.pass && listed != misses.end())
            std::printf("%-30s      listed: %s\n", "", listed->second.c_str());
        if (outcome.pass && listed != misses.end()) {
            ++listed_passes;
            std::printf("%-30s      listed as a miss but passed; take it off the list\n", "");
        }
        std::fflush(stdout);
    }

    std::printf("cases = %d\n", run);
    std::printf("failures = %d\n", failed);
    std::printf("unlisted_failures = %d\n", unlisted);
    std::printf("listed_passes = %d\n", listed_passes);
    return 0;
}
