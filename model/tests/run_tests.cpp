// Unit tests of the loop model with known answers: run_tests MODEL_BINARY CASE_DIR SCRATCH
#include "figures.hpp"
#include "loop.hpp"
#include "ring.hpp"
#include "tdc.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

using namespace codelock;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string model_binary;
std::string case_dir;
std::string scratch;
int passed = 0;
int failed = 0;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        std::cout << "pass " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

std::string text(double value)
{
    std::ostringstream out;
    out.precision(10);
    out << value;
    return out.str();
}

std::string write(const std::string& name, const std::string& body)
{
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << body;
    return path;
}

// parameters
std::string scalar_lines(double step = 17.33, double d_ps = 350)
{
    return "corner = test\nvdd = 1.8\nref_mhz = 40\ntdc_stages = 40\ntdc_step_ps = " + text(step)
           + "\ntdc_offset_steps = -1.5\ntdc_d_ps = " + text(d_ps)
           + "\ntdc_early_ns = 1.2\ntdc_done_ns = 6.3\ndiv_delay_ps = 180\ndiv4_delay_ps = 180\n"
             "dac_tau_ns = 4\ndac_settle_ns = 20\nbias_ok_us = 1.2\ndco_start_ns = 12\n";
}

// one band, f = 640 + gain (code - 128)
Params linear_params(double gain_mhz, double step = 17.33, double d_ps = 350)
{
    const std::string body = scalar_lines(step, d_ps) + "band 0 0 " + text(640 - 128 * gain_mhz) + "\nband 0 255 "
                             + text(640 + 127 * gain_mhz) + "\n";
    return read_params(write("linear.txt", body));
}

std::string refusal(const std::string& body)
{
    try {
        read_params(write("bad.txt", body));
    } catch (const ParamError& error) {
        return error.what();
    }
    return "";
}

void parameter_tests()
{
    const Params good = read_params(write("good.txt", scalar_lines() + "band 3 0 600\nband 3 128 620\nband 3 255 636\n"));
    check("params: values read", good.tdc_step_ps == 17.33 && good.bands.at(3).size() == 3 && good.corner == "test");

    std::string message;
    try {
        read_params(scratch + "/no_such_file.txt");
    } catch (const ParamError& error) {
        message = error.what();
    }
    check("params: missing file refused, named", message.find("no_such_file.txt") != std::string::npos, message);

    const std::string band = "band 3 0 600\nband 3 255 636\n";
    message = refusal(scalar_lines() + "tdc_steps_ps = 3\n" + band);
    check("params: unknown name refused at its line", message.find("bad.txt:16:") != std::string::npos, message);
    std::string garbled = scalar_lines();
    garbled.replace(garbled.find("17.33"), 5, "17,33");
    message = refusal(garbled + band);
    check("params: non-number refused at its line", message.find("bad.txt:5:") != std::string::npos, message);
    message = refusal(scalar_lines() + "band 3 0 600\nband 3 255\n");
    check("params: short band row refused at its line", message.find("bad.txt:17:") != std::string::npos, message);
    message = refusal(scalar_lines() + "band 3 0 600\n");
    check("params: band with one code refused", message.find("band 3") != std::string::npos, message);
    std::string missing = scalar_lines();
    missing.erase(missing.find("dac_tau_ns"), missing.find('\n', missing.find("dac_tau_ns")) - missing.find("dac_tau_ns") + 1);
    message = refusal(missing + band);
    check("params: missing name refused", message.find("no dac_tau_ns") != std::string::npos, message);
    message = refusal(scalar_lines() + band + "band 3 0 601\n");
    check("params: repeated code refused", !message.empty(), message);
}

// A logic that holds its outputs, counts what it sees and, if asked, acts as a linear PI loop
// or a simple loss detector.
struct TestLogic : Logic {
    LogicOutputs held;
    bool pi = false;
    double kp = 0, ki = 0, integral = 0, centre = 128, zero_count = 0, step_ps = 0;
    bool detector = false;
    int silent_div_edges = 0;
    bool ref_seen = false;
    bool counter = false;
    bool counts_runts = false;
    std::vector<double> code_times;

    bool last_ref = false, last_div = false, word_done = false;
    unsigned word_count = 0;
    std::vector<unsigned> counts;

    void evaluate(double time_ps, const LogicInputs& in, LogicOutputs& out) override
    {
        const bool ref_rise = in.ref_clk && !last_ref, ref_fall = !in.ref_clk && last_ref;
        const bool div_rise = in.div_clk && !last_div;
        last_ref = in.ref_clk;
        last_div = in.div_clk;

        // word on the falling edge, code on the next rising edge
        if (ref_fall) {
            word_done = in.done;
            word_count = static_cast<unsigned>(__builtin_popcountll(in.fine));
            if (in.done)
                counts.push_back(word_count);
        }
        if (ref_rise && pi && word_done) {
            const double error_ps = (zero_count - word_count) * step_ps;
            integral += ki * error_ps;
            held.code = centre - (kp * error_ps + integral);
        }

        // one code up for every word taken
        if (ref_rise && counter && (word_done || counts_runts)) {
            held.code += 1;
            code_times.push_back(time_ps);
        }

        // two divider edges without a reference edge
        if (ref_rise) {
            ref_seen = true;
            silent_div_edges = 0;
        }
        if (div_rise && detector) {
            if (!ref_seen && ++silent_div_edges >= 2)
                held.lor = true;
            ref_seen = false;
        }
        out = held;
    }
};

std::unique_ptr<TestLogic> holding_logic(unsigned ratio, double code)
{
    auto logic = std::make_unique<TestLogic>();
    logic->held.bias_en = true;
    logic->held.dco_en = true;
    logic->held.ratio = ratio;
    logic->held.code = code;
    return logic;
}

// edges of a known frequency
void edge_tests()
{
    const Params params = linear_params(0.0);
    Setup setup;
    auto logic = holding_logic(16, 128);
    Loop loop(params, setup, std::move(logic));
    loop.run_until(20e6);

    // the ring starts dco_start after dco_en and runs at 640 MHz, 16 periods a divider cycle
    const std::vector<double>& edges = loop.div_edges_ps();
    const double ring_period = 1e6 / 640;
    double worst = 0;
    for (std::size_t i = 1; i < edges.size(); ++i)
        worst = std::max(worst, std::abs(edges[i] - edges[i - 1] - 16 * ring_period));
    check("edges: divider period exactly 16 ring periods", edges.size() > 10 && worst < 1e-6,
          "worst " + text(worst) + " ps");
    const double first = 12e3 + 16 * ring_period + 180;
    check("edges: first divider edge after start, count and delay", std::abs(edges.front() - first) < 1e-6,
          text(edges.front()) + " against " + text(first));
    const std::size_t expected = static_cast<std::size_t>(std::floor((20e6 - 12e3 - 180) / (16 * ring_period)));
    check("edges: divider edges in 20 us counted exactly", edges.size() == expected,
          text(edges.size()) + " against " + text(expected));

    // a ring that never starts gives no edge
    Setup dead;
    dead.ring_starts = false;
    Loop stopped(params, dead, holding_logic(16, 128));
    stopped.run_until(5e6);
    check("edges: a ring that never starts gives none", stopped.div_edges_ps().empty() && !stopped.ring_running());
}

// the phase integral over the well's settling, against a fine numerical sum
void integral_tests()
{
    Params params = linear_params(0.1);
    params.bands[0] = {{0, 600}, {128, 640}, {255, 652}};
    const Tuning tuning(params, 1.0);
    Ring ring(tuning, 4000);
    ring.set_band(0, 0);
    ring.settle_well(0, 20);
    ring.start(0, 0);
    ring.set_code(0, 230);
    const double span = 30e3;
    const double exact = ring.cycles_until(span);

    const int steps = 300000;
    double sum = 0;
    for (int i = 0; i < steps; ++i) {
        const double t = (i + 0.5) * span / steps;
        const double code = 230 + (20 - 230) * std::exp(-t / 4000);
        sum += tuning.mhz(0, code) * 1e-6 * span / steps;
    }
    check("ring: phase integral across pieces matches the sum", std::abs(exact - sum) < 1e-6,
          text(exact) + " against " + text(sum) + " cycles");

    // the crossing lands on its eighth
    const double crossing = ring.next_crossing();
    check("ring: crossing lands on an eighth", std::abs(ring.cycles_until(crossing) - 0.125) < 1e-9);
}

// TDC words against the reference's known offset from the divider edge
void tdc_tests()
{
    const Params params = linear_params(0.0);
    const Tdc tdc(params);
    check("tdc: D word reads tdc_d_ps over the step", tdc.count(tdc.delay_ps()) == 20);

    // warm ring at 640 MHz with the reference exactly 16 ring periods, placed from a divider edge
    auto words = [&](double late_ps, unsigned mode) {
        Setup setup;
        setup.warm = true;
        setup.warm_band = 0;
        setup.warm_code = 128;
        setup.first_reference_ps = 25e3;
        setup.align_edge = 6;
        setup.align_ps = late_ps;
        auto logic = holding_logic(16, 128);
        logic->held.tdc_cal = mode;
        TestLogic* seen = logic.get();
        Loop loop(params, setup, std::move(logic));
        loop.run_until(25e3 * 9);
        const unsigned count = seen->counts.size() > 6 ? seen->counts[6] : 99;
        return count;
    };
    const double step = params.tdc_step_ps;
    check("tdc: reference on the divider edge reads D", words(0, 0) == 20, text(words(0, 0)));
    check("tdc: reference three steps late reads three fewer", words(3 * step, 0) == 17, text(words(3 * step, 0)));
    check("tdc: reference three steps early reads three more", words(-3 * step, 0) == 23, text(words(-3 * step, 0)));
    check("tdc: far late reads the late end", words(2000, 0) == 0, text(words(2000, 0)));
    check("tdc: far early reads the early end through the late start", words(-8000, 0) == 40,
          text(words(-8000, 0)));

    // K words: p2 to p3 and p2 to p4 at 640 MHz, the vernier's offset on each
    const double spacing = 1e6 / 640 / 8;
    const unsigned k1 = static_cast<unsigned>(std::floor(spacing / step - 1.5 + 0.5));
    const unsigned k2 = static_cast<unsigned>(std::floor(2 * spacing / step - 1.5 + 0.5));
    check("tdc: K1 word is a spacing", words(0, 2) == k1, text(words(0, 2)) + " against " + text(k1));
    check("tdc: K2 word is two spacings", words(0, 3) == k2, text(words(0, 3)) + " against " + text(k2));
    check("tdc: D-mode word in lock reads D", words(0, 1) == 20, text(words(0, 1)));
}

// Closed-form response of the linear PI loop with the model's delay: the word of edge k sets
// the code at edge k + 1, the well follows each code step as 1 - exp(-t / tau), and the divider
// phase integrates the frequency over each cycle.
std::complex<double> pi_loop_response(double frequency_mhz, double gain, double kp, double ki, double tau_ps)
{
    const double period = 25e3;
    const std::complex<double> z = std::polar(1.0, 2 * pi * frequency_mhz * 1e-6 * period);
    const double a = std::exp(-period / tau_ps);
    const std::complex<double> zi = 1.0 / z;
    const std::complex<double> filter = zi * (kp + ki / (1.0 - zi));
    const std::complex<double> cycle = period - tau_ps * (1 - a) * (1.0 - zi) / (1.0 - a * zi);
    const std::complex<double> open = gain / 640 * filter * cycle / (z - 1.0);
    return open / (1.0 + open);
}

double closed_form_bandwidth(double gain, double kp, double ki, double tau_ps)
{
    double low = 0.05, high = 19.9;
    for (int i = 0; i < 60; ++i) {
        const double middle = std::sqrt(low * high);
        if (std::abs(pi_loop_response(middle, gain, kp, ki, tau_ps)) >= 1 / std::sqrt(2.0))
            low = middle;
        else
            high = middle;
    }
    return low;
}

void bandwidth_tests()
{
    const double gain = 0.08, step = 6.0, kp = 0.14, ki = kp / 16;
    const Params params = linear_params(gain, step, 20.2 * step);
    const double expected = closed_form_bandwidth(gain, kp, ki, params.dac_tau_ns * 1e3);

    auto pi_loop = [&]() {
        Setup setup;
        setup.warm = true;
        setup.warm_band = 0;
        setup.warm_code = 128;
        setup.first_reference_ps = 25e3;
        setup.align_edge = 6;
        setup.align_ps = 0;
        auto logic = holding_logic(16, 128);
        logic->pi = true;
        logic->kp = kp;
        logic->ki = ki;
        logic->step_ps = step;
        logic->zero_count = Tdc(params).count(Tdc(params).delay_ps());
        auto loop = std::make_unique<Loop>(params, setup, std::move(logic));
        loop->run_until(2e6);
        return loop;
    };
    const Bandwidth measured = measure_bandwidth(pi_loop, 40);
    const double error = measured.bw_mhz / expected - 1;
    check("bandwidth: linear PI loop within 5% of its closed form", std::abs(error) < 0.05,
          text(measured.bw_mhz) + " MHz against " + text(expected) + " MHz");
}

// a loss flagged at a known edge, by a detector of two silent divider edges
void loss_tests()
{
    const Params params = linear_params(0.0);
    Setup setup;
    setup.warm = true;
    setup.warm_band = 0;
    setup.warm_code = 128;
    setup.first_reference_ps = 25e3;
    setup.align_edge = 6;
    setup.align_ps = -5000;
    auto logic = holding_logic(16, 128);
    logic->detector = true;
    Loop loop(params, setup, std::move(logic));
    loop.run_until(40 * 25e3 + 1000);
    const LossRun run = lose_reference(loop, Loss::stuck_low, 0, 6);
    check("loss: flagged at the second silent divider edge", std::abs(run.lor_cycles - 1.2) < 1e-6,
          text(run.lor_cycles) + " cycles");
    check("loss: no code move while lost", run.code_moves == 0);

    // runts, each rising on time with a word that is never done
    const auto runt_loss = [&](bool counts_runts, std::vector<double>& code_times) {
        auto counting = holding_logic(16, 100);
        counting->counter = true;
        counting->counts_runts = counts_runts;
        TestLogic& seen = *counting;
        Loop runts(params, setup, std::move(counting));
        runts.run_until(40 * 25e3 + 1000);
        const LossRun lost = lose_reference(runts, Loss::runts, 0, 6);
        code_times = seen.code_times;
        return lost;
    };
    std::vector<double> times;
    LossRun lost = runt_loss(false, times);
    const bool loaded = std::any_of(times.begin(), times.end(),
                                    [&](double t) { return std::abs(t - lost.first_missing_ps) < 1e-3; });
    check("loss: the first runt loads the last good word's code", loaded, text(lost.first_missing_ps) + " ps");
    check("loss: that load is not counted as a move", lost.code_moves == 0, text(lost.code_moves) + " moves");
    lost = runt_loss(true, times);
    // the six runts after the first and the returning edge each load the word of the runt before
    check("loss: a logic taking runt words moves seven times", lost.code_moves == 7,
          text(lost.code_moves) + " moves");
}

// the command line
int run(const std::string& arguments)
{
    const std::string command = "'" + model_binary + "' " + arguments + " > '" + scratch + "/out' 2> '" + scratch + "/err'";
    const int raw = std::system(command.c_str());
    return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
}

std::string read(const std::string& name)
{
    std::ifstream file(scratch + "/" + name);
    std::stringstream body;
    body << file.rdbuf();
    return body.str();
}

void command_tests()
{
    const int missing = run("figures " + scratch + "/absent.txt");
    check("command: missing parameter file fails with its name",
          missing != 0 && read("err").find("absent.txt") != std::string::npos);
    const std::string garbled = write("garbled.txt", scalar_lines() + "band 3 0 six hundred\n");
    const int status = run("figures " + garbled);
    const std::string message = read("err");
    check("command: garbled parameter file fails with its line",
          status != 0 && message.find("garbled.txt:16") != std::string::npos, message);
    // a replay places its first tracked edge the start's picoseconds after a divider edge
    const int replayed = run("replay " + case_dir + "/params_tt.txt --ratio 16 --band 38 --code 140 --ref-period-ns 25 "
                             "--start-ps 312 --shifts-ps '0 0 0 0 0' --cycles 5 --k 90 --d 162 --zero-octant 0 "
                             "--dco-gain 45 --ring-period-ps 1560");
    std::istringstream table(read("out"));
    long edge = -1, rows = 0;
    double error_ps = 0;
    unsigned code = 0, valid = 0, inside = 0;
    std::string line;
    while (std::getline(table, line)) {
        std::istringstream fields(line);
        long e;
        unsigned c, v, i;
        double err;
        if (fields >> e >> c >> err >> v >> i && rows++ == 0) {
            edge = e;
            code = c;
            error_ps = err;
            valid = v;
            inside = i;
        }
    }
    check("command: replay starts 312 ps late at edge 0 with five rows",
          replayed == 0 && rows == 5 && edge == 0 && std::abs(error_ps - 312) < 1e-3 && valid == 1 && inside == 1,
          read("err") + " rows " + text(rows) + " first " + text(edge) + " " + text(error_ps));
    check("command: replay's first word moves the code down for a late reference", code < 140, text(code));
    check("command: unknown command fails", run("sideways " + case_dir + "/params_tt.txt") != 0);
    check("command: bad replay argument fails",
          run("replay " + case_dir + "/params_tt.txt --ratio sixteen") != 0);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: run_tests MODEL_BINARY CASE_DIR SCRATCH\n";
        return 2;
    }
    model_binary = argv[1];
    case_dir = argv[2];
    scratch = argv[3];
    std::filesystem::create_directories(scratch);

    parameter_tests();
    edge_tests();
    integral_tests();
    tdc_tests();
    bandwidth_tests();
    loss_tests();
    command_tests();

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
