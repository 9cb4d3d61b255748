#include "figures.hpp"

#include "ring.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <ctime>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace codelock {

namespace {

constexpr double pi = 3.14159265358979323846;

double period_of(const Loop& loop) { return loop.params().ref_period_ps(); }

}  // namespace

std::uint32_t ctrl_word(int ratio, bool preset, bool out_enable, bool enable)
{
    return (enable ? 1u : 0u) | (out_enable ? 2u : 0u) | (static_cast<std::uint32_t>(ratio & 31) << 2) | (preset ? 1u << 9 : 0u);
}

// reset, then enable
LockRun lock_from_enable(Loop& loop, int ratio, double limit_us)
{
    const double period = period_of(loop);
    loop.set_reset(true);
    loop.run_until(loop.now_ps() + 2 * period);
    loop.set_reset(false);
    loop.run_until(loop.now_ps() + 3 * period);
    loop.write_register(reg_ctrl, ctrl_word(ratio));
    const double enabled = loop.now_ps();

    LockRun run;
    if (loop.run_until([](const Loop& l) { return l.locked(); }, enabled + limit_us * 1e6))
        run.lock_us = (loop.now_ps() - enabled) * 1e-6;
    run.cal_fail = loop.cal_fail();
    run.state = loop.state();
    return run;
}

// A loss placed from a divider edge of a locked loop: the first missing edge, lor at the pin,
// the code changes until the reference returns, and lock again after it.
LossRun lose_reference(Loop& loop, Loss kind, double point, double lost_cycles)
{
    LossRun run;
    const double period = period_of(loop);

    // the loss, placed from a divider edge
    loop.run_to(Edge::div_rise, loop.now_ps() + 2 * period);
    const double edge = loop.now_ps();
    const double last_rise = loop.cycles().back().ref_ps;
    const double next_rise = last_rise + period;
    double first_missing = 0;
    Reference& reference = loop.reference();
    switch (kind) {
    case Loss::stopped: {
        const double at = edge + point * period;
        reference.stop(at, Level::low);
        first_missing = last_rise + period * std::ceil((at - last_rise) / period);
        if (first_missing <= at)
            first_missing += period;
        break;
    }
    case Loss::stuck_high:
        reference.stop(next_rise, Level::high);
        first_missing = next_rise + period;
        break;
    case Loss::stuck_low:
        reference.stop(next_rise + period / 2, Level::low);
        first_missing = next_rise + period;
        break;
    case Loss::runts:
        reference.runts(next_rise - 1, 500);
        first_missing = next_rise;
        break;
    }

    // flag at the pin, code held until the reference returns
    // A runt still rises on time, and that edge loads the code the last good word set, exactly as
    // a clock stuck high does on its last edge. So we count moves only after that load, while the
    // flag is still timed from the runt.
    run.first_missing_ps = first_missing;
    loop.run_until(first_missing - 1);
    if (reference.next_transition(loop.now_ps()).time_ps <= first_missing + 1)
        loop.run_to(Edge::ref_rise, first_missing + 1);
    const std::size_t moves = loop.code_moves();
    const double returned = first_missing + lost_cycles * period + 0.37 * period;
    reference.resume(returned);
    if (loop.run_until([](const Loop& l) { return l.lor(); }, returned))
        run.lor_cycles = (loop.now_ps() - first_missing) / period;
    else
        run.note = "lor never rose during the loss";
    loop.run_until(returned);
    run.code_moves = loop.code_moves() - moves;
    run.relocked = loop.run_until([](const Loop& l) { return l.locked() && !l.lor(); }, returned + 100e6);
    return run;
}

namespace {

// least squares for x = c0 + c1 k + a cos(wt) + b sin(wt), giving b + ja
std::complex<double> phasor(const std::vector<double>& x, const std::vector<double>& t, double omega)
{
    const std::size_t n = x.size();
    std::array<std::array<double, 5>, 4> m{};
    for (std::size_t i = 0; i < n; ++i) {
        const std::array<double, 4> basis = {1.0, static_cast<double>(i) / n, std::cos(omega * t[i]),
                                             std::sin(omega * t[i])};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c)
                m[r][c] += basis[r] * basis[c];
            m[r][4] += basis[r] * x[i];
        }
    }
    for (int p = 0; p < 4; ++p) {
        int best = p;
        for (int r = p + 1; r < 4; ++r)
            if (std::abs(m[r][p]) > std::abs(m[best][p]))
                best = r;
        std::swap(m[p], m[best]);
        for (int r = 0; r < 4; ++r) {
            if (r == p)
                continue;
            const double factor = m[r][p] / m[p][p];
            for (int c = p; c < 5; ++c)
                m[r][c] -= factor * m[p][c];
        }
    }
    const double a = m[2][4] / m[2][2], b = m[3][4] / m[3][3];
    return {b, a};
}

}  // namespace

// The divider's phase against the nominal grid, over the reference's own, at one frequency.
Response phase_response(Loop& loop, double mhz, double amplitude_ps)
{
    const double period = period_of(loop);
    const double ref_mhz = 1e6 / period;
    loop.reference().modulate(amplitude_ps, mhz);
    loop.run_until(loop.now_ps() + std::max(4e6, 6e6 / mhz));

    const double modulation_periods = std::max(8.0, std::round(8 * mhz));
    const long edges = std::lround(modulation_periods * ref_mhz / mhz);
    const std::size_t first = loop.cycles().size();
    loop.run_until(loop.now_ps() + (edges + 1.5) * period);

    const std::vector<Cycle>& cycles = loop.cycles();
    std::vector<double> reference, divider, times;
    for (std::size_t i = first; i < first + static_cast<std::size_t>(edges) && i < cycles.size(); ++i) {
        const double nominal = loop.reference().nominal_rise_ps(cycles[i].edge);
        reference.push_back(cycles[i].ref_ps - nominal);
        divider.push_back(cycles[i].ref_ps - cycles[i].error_ps - nominal);
        times.push_back(nominal);
    }
    const double omega = 2 * pi * mhz * 1e-6;
    const std::complex<double> h = phasor(divider, times, omega) / phasor(reference, times, omega);
    return {mhz, std::abs(h), std::arg(h) * 180 / pi};
}

Bandwidth measure_bandwidth(const std::function<std::unique_ptr<Loop>()>& locked_loop, double amplitude_ps)
{
    Bandwidth result;
    std::unique_ptr<Loop> loop = locked_loop();
    const std::vector<double> grid = {0.2, 0.4, 0.7, 1.0, 1.4, 1.8, 2.2, 2.6, 3.0, 3.4,
                                      3.8, 4.3, 5.0, 6.0, 7.5, 9.0, 11.0, 14.0};
    for (double mhz : grid)
        result.points.push_back(phase_response(*loop, mhz, amplitude_ps));

    // -3 dB, peaking, and the open loop H / (1 - H) for the margin
    const double half_power = 1 / std::sqrt(2.0);
    double peak = 0;
    for (const Response& point : result.points)
        peak = std::max(peak, point.gain);
    result.peaking_db = 20 * std::log10(peak);
    for (std::size_t i = 1; i < result.points.size(); ++i) {
        const Response& a = result.points[i - 1];
        const Response& b = result.points[i];
        if (a.gain >= half_power && b.gain < half_power) {
            const double share = (20 * std::log10(a.gain / half_power)) / (20 * std::log10(a.gain / b.gain));
            result.bw_mhz = std::exp(std::log(a.mhz) + share * std::log(b.mhz / a.mhz));
            break;
        }
    }
    auto open_loop = [](const Response& point) {
        const std::complex<double> h = std::polar(point.gain, point.phase_deg * pi / 180);
        return h / (1.0 - h);
    };
    for (std::size_t i = 1; i < result.points.size(); ++i) {
        const std::complex<double> a = open_loop(result.points[i - 1]);
        const std::complex<double> b = open_loop(result.points[i]);
        if (std::abs(a) >= 1 && std::abs(b) < 1) {
            const double share = std::log(std::abs(a)) / std::log(std::abs(a) / std::abs(b));
            const double phase_a = std::arg(a), phase_b = phase_a + std::arg(b / a);
            result.phase_margin_deg = 180 + (phase_a + share * (phase_b - phase_a)) * 180 / pi;
            break;
        }
    }
    return result;
}

// command line
namespace {

class Arguments {
public:
    Arguments(const std::vector<std::string>& words, std::size_t first)
    {
        for (std::size_t i = first; i < words.size(); ++i) {
            const std::string& word = words[i];
            if (word.rfind("--", 0) != 0 || i + 1 >= words.size())
                throw std::runtime_error("expected `--name value`, found `" + word + "`");
            values_[word.substr(2)] = words[++i];
        }
    }

    bool given(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        const auto it = values_.find(name);
        if (it == values_.end())
            throw std::runtime_error("missing --" + name);
        used_.push_back(name);
        return it->second;
    }

    double number(const std::string& name) const
    {
        const std::string value = text(name);
        std::istringstream in(value);
        double parsed;
        in >> parsed;
        if (in.fail() || !(in >> std::ws).eof() || !std::isfinite(parsed))
            throw std::runtime_error("--" + name + " is not a number: " + value);
        return parsed;
    }

    double number(const std::string& name, double fallback) const { return given(name) ? number(name) : fallback; }

    std::vector<double> numbers(const std::string& name) const
    {
        std::istringstream in(text(name));
        std::vector<double> list;
        std::string word;
        while (in >> word) {
            std::istringstream one(word);
            double parsed;
            one >> parsed;
            if (one.fail() || !(one >> std::ws).eof())
                throw std::runtime_error("--" + name + " holds a word that is not a number: " + word);
            list.push_back(parsed);
        }
        return list;
    }

    void check_all_used() const
    {
        for (const auto& [name, value] : values_)
            if (std::find(used_.begin(), used_.end(), name) == used_.end())
                throw std::runtime_error("unknown argument --" + name);
    }

private:
    std::map<std::string, std::string> values_;
    mutable std::vector<std::string> used_;
};

int whole(double value, const std::string& name, int low, int high)
{
    if (value != std::floor(value) || value < low || value > high)
        throw std::runtime_error(name + " must be a whole number from " + std::to_string(low) + " to "
                                 + std::to_string(high));
    return static_cast<int>(value);
}

void print(std::ostream& out, const std::string& name, double value)
{
    out << name << " = " << std::setprecision(6) << value << "\n";
}

// figures
int figures(const Params& params, std::ostream& out)
{
    const double limit_us = 100;
    int cases = 0;

    // lock from enable
    double worst_lock = 0;
    int lock_failures = 0;
    for (int ratio = 14; ratio <= 18; ++ratio)
        for (double scale : {1.015, 0.985})
            for (int eighth = 0; eighth < 8; ++eighth) {
                Setup setup;
                setup.frequency_scale = scale;
                setup.divider_start_count = eighth * ratio / 8;
                Loop loop(params, setup);
                const LockRun run = lock_from_enable(loop, ratio, limit_us);
                ++cases;
                std::cerr << "lock N=" << ratio << " scale=" << scale << " divider eighth " << eighth << ": "
                          << (run.lock_us < 0 ? "no lock" : std::to_string(run.lock_us) + " us") << ", state "
                          << run.state << ", cal_fail " << run.cal_fail << "\n";
                if (run.lock_us < 0) {
                    ++lock_failures;
                    worst_lock = std::max(worst_lock, limit_us);
                } else {
                    worst_lock = std::max(worst_lock, run.lock_us);
                }
            }

    // loss of reference
    const double lost_cycles = 16;
    double worst_flag = 0;
    std::size_t worst_moves = 0;
    int loss_failures = 0;
    struct LossCase {
        std::string name;
        Loss kind;
        double point;
    };
    std::vector<LossCase> losses;
    for (int eighth = 0; eighth < 8; ++eighth)
        losses.push_back({"stopped at " + std::to_string(eighth) + "/8", Loss::stopped, eighth / 8.0});
    losses.push_back({"stuck high", Loss::stuck_high, 0});
    losses.push_back({"stuck low", Loss::stuck_low, 0});
    losses.push_back({"0.5 ns runts", Loss::runts, 0});
    for (const LossCase& loss : losses) {
        Loop loop(params);
        const LockRun lock = lock_from_enable(loop, 16, limit_us);
        LossRun run;
        if (lock.lock_us < 0)
            run.note = "no lock before the loss (state " + std::to_string(lock.state) + ", cal_fail "
                       + std::to_string(lock.cal_fail) + ")";
        else
            run = lose_reference(loop, loss.kind, loss.point, lost_cycles);
        ++cases;
        std::cerr << "loss " << loss.name << ": lor after " << run.lor_cycles << " cycles, " << run.code_moves
                  << " code moves, " << (run.relocked ? "locked again" : "not locked again") << " "
                  << run.note << "\n";
        if (lock.lock_us < 0) {
            ++loss_failures;
        } else if (run.lor_cycles < 0) {
            worst_flag = std::max(worst_flag, lost_cycles);
        } else {
            worst_flag = std::max(worst_flag, run.lor_cycles);
        }
        worst_moves = std::max(worst_moves, run.code_moves);
    }

    // closed-loop bandwidth at N = 16
    Bandwidth bandwidth;
    int bandwidth_failures = 0;
    try {
        bandwidth = measure_bandwidth(
            [&params, limit_us]() {
                auto loop = std::make_unique<Loop>(params);
                if (lock_from_enable(*loop, 16, limit_us).lock_us < 0)
                    throw std::runtime_error("the bandwidth run found no lock at N = 16");
                return loop;
            },
            80);
    } catch (const std::runtime_error& error) {
        ++bandwidth_failures;
        std::cerr << "bandwidth: " << error.what() << "\n";
    }
    ++cases;
    for (const Response& point : bandwidth.points)
        std::cerr << "response " << point.mhz << " MHz: " << 20 * std::log10(point.gain) << " dB, "
                  << point.phase_deg << " deg\n";

    // A loss or bandwidth case that could not run gives no figure, and the run fails.
    print(out, "model_lock_us", worst_lock);
    print(out, "model_lock_failures", lock_failures);
    if (loss_failures == 0) {
        print(out, "model_lor_cycles", worst_flag);
        print(out, "model_lor_code_moves", static_cast<double>(worst_moves));
    }
    if (bandwidth_failures == 0) {
        print(out, "model_bw_mhz", bandwidth.bw_mhz);
        print(out, "model_phase_margin_deg", bandwidth.phase_margin_deg);
        print(out, "model_peaking_db", bandwidth.peaking_db);
    }
    print(out, "model_cases", cases);
    if (loss_failures > 0 || bandwidth_failures > 0) {
        std::cerr << "codelock_model: " << loss_failures << " loss cases and " << bandwidth_failures
                  << " bandwidth runs gave no figure\n";
        return 1;
    }
    return 0;
}

// Codes of one band step at a band, from the table, up to the next band and down to the one before.
std::pair<int, int> band_steps(const Params& params, int band, double code)
{
    const Tuning tuning(params, 1.0);
    const double slope = std::abs(tuning.mhz_per_code(band, code));
    auto step = [&](int other) {
        if (!tuning.has_band(other) || slope == 0)
            return 0;
        return static_cast<int>(std::lround(std::abs(tuning.mhz(other, code) - tuning.mhz(band, code)) / slope));
    };
    return {std::min(step(band + 1), 255), std::min(step(band - 1), 255)};
}

// replay of a transistor run's start
std::vector<Cycle> replay_run(const Params& params, const Arguments& arguments, long align_edge, long* tracking_edge)
{
    const int ratio = whole(arguments.number("ratio"), "--ratio", 14, 18);
    const int band = whole(arguments.number("band"), "--band", 0, 127);
    const int code = whole(arguments.number("code"), "--code", 0, 255);
    const double period = arguments.number("ref-period-ns") * 1e3;
    const double start = arguments.number("start-ps");
    const std::vector<double> shifts = arguments.numbers("shifts-ps");
    const int cycles = whole(arguments.number("cycles"), "--cycles", 1, 100000);
    const int k = whole(arguments.number("k"), "--k", 0, 511);
    const int d = whole(arguments.number("d"), "--d", 0, 511);
    const int zero = whole(arguments.number("zero-octant"), "--zero-octant", 0, 7);
    const int gain = whole(arguments.number("dco-gain"), "--dco-gain", 0, 255);
    const double ring_period = arguments.number("ring-period-ps");
    if (period <= 0 || ring_period <= 0)
        throw std::runtime_error("--ref-period-ns and --ring-period-ps must be positive");

    // the ring runs at the measured period at the preset code
    const Tuning tuning(params, 1.0);
    Setup setup;
    setup.frequency_scale = 1e6 / ring_period / tuning.mhz(band, code);
    setup.warm = true;
    setup.warm_ratio = ratio;
    setup.warm_band = band;
    setup.warm_code = code;
    setup.reference_period_ps = period;
    setup.first_reference_ps = period;
    setup.align_edge = align_edge;
    setup.align_ps = start;
    Loop loop(params, setup);
    for (std::size_t i = 0; i < shifts.size(); ++i)
        loop.reference().shift(align_edge + static_cast<long>(i), shifts[i]);

    // NORM first, so the gains scaled once preset is set come from it. BAND and CODE are taken
    // only once preset is set, and enable comes last.
    loop.set_reset(true);
    loop.run_until(0.5 * period);
    loop.set_reset(false);
    loop.run_until(3 * period);
    const auto [up, down] = band_steps(params, band, code);
    const std::uint32_t norm = static_cast<std::uint32_t>(k) | static_cast<std::uint32_t>(d) << 9
                               | static_cast<std::uint32_t>(gain) << 18 | static_cast<std::uint32_t>(zero) << 26;
    loop.write_register(reg_norm, norm);
    loop.write_register(reg_bstep, static_cast<std::uint32_t>(up) | static_cast<std::uint32_t>(down) << 8);
    loop.write_register(reg_ctrl, ctrl_word(ratio, true, true, false));
    loop.write_register(reg_band, band);
    loop.write_register(reg_code, code);

    // The controller scales its gains from NORM while it is off in preset mode, so the
    // enable waits until GAIN holds still.
    std::uint32_t gains = loop.read_register(reg_gain);
    for (int quiet = 0, waited = 0; quiet < 8; ++waited) {
        if (waited > 400)
            throw std::runtime_error("replay: GAIN did not settle within 400 reference cycles of the preset");
        loop.run_until(loop.now_ps() + period);
        const std::uint32_t now = loop.read_register(reg_gain);
        quiet = now == gains && now != 0 ? quiet + 1 : 0;
        gains = now;
    }
    loop.write_register(reg_ctrl, ctrl_word(ratio, true));
    const long written = loop.cycles().back().edge;
    loop.run_until(loop.reference().nominal_rise_ps(std::max(align_edge, written + 70)) + (cycles + 1.5) * period);

    // The tracking state is the one the controller holds sixty edges after the enable, and the
    // first edge in it is the run's edge 0.
    const std::vector<Cycle>& all = loop.cycles();
    unsigned tracking = 0;
    for (const Cycle& cycle : all)
        if (cycle.edge == written + 60)
            tracking = cycle.state;
    *tracking_edge = -1;
    for (const Cycle& cycle : all)
        if (cycle.edge > written && cycle.state == tracking) {
            *tracking_edge = cycle.edge;
            break;
        }
    return all;
}

int replay(const Params& params, const Arguments& arguments, std::ostream& out)
{
    // A first run finds the edge at which tracking starts, and the second places the reference
    // there.
    long tracking_edge = -1;
    replay_run(params, arguments, 20, &tracking_edge);
    if (tracking_edge < 0)
        throw std::runtime_error("replay: the controller did not settle in one state after the preset");
    long placed = -1;
    const std::vector<Cycle> all = replay_run(params, arguments, tracking_edge, &placed);
    arguments.check_all_used();
    for (const Cycle& cycle : all)
        if (cycle.edge == tracking_edge - 1 && (cycle.band != arguments.number("band") || cycle.code != arguments.number("code")))
            throw std::runtime_error("replay: the controller starts tracking from band " + std::to_string(cycle.band)
                                     + " code " + std::to_string(cycle.code) + ", not the preset band and code");
    if (placed != tracking_edge)
        throw std::runtime_error("replay: tracking started at edge " + std::to_string(placed) + " in the second run, "
                                 + std::to_string(tracking_edge) + " in the first");

    const int cycles = static_cast<int>(arguments.number("cycles"));
    std::vector<Cycle> rows;
    for (const Cycle& cycle : all)
        if (cycle.edge >= tracking_edge && cycle.edge < tracking_edge + cycles) {
            rows.push_back(cycle);
            rows.back().edge -= tracking_edge;
        }
    if (static_cast<int>(rows.size()) != cycles)
        throw std::runtime_error("replay: " + std::to_string(rows.size()) + " reference edges, not "
                                 + std::to_string(cycles));
    out << cycle_table(rows);
    return 0;
}

// lock from enable, cycle by cycle
int lock_run(const Params& params, const Arguments& arguments, std::ostream& out)
{
    const int ratio = whole(arguments.number("ratio"), "--ratio", 14, 18);
    Setup setup;
    setup.frequency_scale = arguments.number("scale", 1.0);
    setup.divider_start_count = whole(arguments.number("divider-start", 0), "--divider-start", 0, ratio - 1);
    const double limit_us = arguments.number("limit-us", 100);
    arguments.check_all_used();
    Loop loop(params, setup);
    const LockRun run = lock_from_enable(loop, ratio, limit_us);
    loop.run_until(loop.now_ps() + 20 * params.ref_period_ps());

    out << "# edge time_us state band code err_ps valid inside\n";
    out.setf(std::ios::fixed);
    for (const Cycle& cycle : loop.cycles())
        out << cycle.edge << " " << std::setprecision(4) << cycle.ref_ps * 1e-6 << " " << cycle.state << " "
            << cycle.band << " " << cycle.code << " " << std::setprecision(1) << cycle.error_ps << " "
            << cycle.valid << " " << cycle.inside << "\n";
    out.unsetf(std::ios::fixed);
    print(out, "model_lock_us", run.lock_us);
    print(out, "cal_fail", run.cal_fail);

    // calibration results as the registers hold them
    const std::uint32_t norm = loop.read_register(reg_norm);
    const std::uint32_t gain = loop.read_register(reg_gain);
    const std::uint32_t steps = loop.read_register(reg_bstep);
    print(out, "k_cal", norm & 511);
    print(out, "d_cal", (norm >> 9) & 511);
    print(out, "dco_gain", (norm >> 18) & 255);
    print(out, "gain_word", gain);
    print(out, "step_up", steps & 255);
    print(out, "step_down", (steps >> 8) & 255);
    return run.lock_us < 0 ? 1 : 0;
}

// run time of a 40 us lock
int bench(const Params& params, std::ostream& out)
{
    const double simulated_us = 40;
    const std::clock_t begin = std::clock();
    Loop loop(params);
    const LockRun run = lock_from_enable(loop, 16, simulated_us);
    loop.run_until(simulated_us * 1e6);
    const double cpu_s = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;
    print(out, "model_bench_lock_us", run.lock_us);
    print(out, "model_bench_simulated_us", loop.now_ps() * 1e-6);
    print(out, "model_bench_cpu_s", cpu_s);
    print(out, "model_bench_ratio", cpu_s / (loop.now_ps() * 1e-12));
    return 0;
}

const char* usage =
    "usage:\n"
    "  codelock_model figures PARAMS\n"
    "  codelock_model replay PARAMS --ratio N --band B --code C --ref-period-ns T --start-ps P\n"
    "      --shifts-ps \"s0 s1 ...\" --cycles M --k K --d D --zero-octant Z --dco-gain G --ring-period-ps R\n"
    "  codelock_model lock PARAMS --ratio N [--scale S] [--divider-start C] [--limit-us U]\n"
    "  codelock_model bench PARAMS\n";

}  // namespace

int run_command(const std::vector<std::string>& words, std::ostream& out)
{
    if (words.size() < 2) {
        std::cerr << usage;
        throw std::runtime_error("expected a command and a parameter file");
    }
    const std::string& command = words[0];
    const Params params = read_params(words[1]);
    const Arguments arguments(words, 2);
    if (command == "figures") {
        arguments.check_all_used();
        return figures(params, out);
    }
    if (command == "replay")
        return replay(params, arguments, out);
    if (command == "lock")
        return lock_run(params, arguments, out);
    if (command == "bench") {
        arguments.check_all_used();
        return bench(params, out);
    }
    std::cerr << usage;
    throw std::runtime_error("unknown command " + command);
}

}  // namespace codelock
