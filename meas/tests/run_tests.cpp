// Test runner for meas: run_tests MEAS_BINARY CASE_DIR
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;

std::string meas_binary;
std::string case_dir;
std::string scratch;

struct Result {
    int status = -1;
    std::map<std::string, double> figures;
    std::vector<double> edges;
};

Result run(const std::string& arguments)
{
    const std::string out = scratch + "/stdout", err = scratch + "/stderr";
    const std::string command = "'" + meas_binary + "' " + arguments + " >'" + out + "' 2>'" + err + "'";
    const int raw = std::system(command.c_str());

    Result result;
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::ifstream file(out);
    std::string name, equals;
    double value;
    while (file >> name >> equals >> value) {
        if (name == "edge")
            result.edges.push_back(value);
        else
            result.figures[name] = value;
    }
    return result;
}

std::string write(const std::string& name, const std::string& text)
{
    const std::string path = scratch + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

// Piecewise-linear waveforms

struct Wave {
    std::vector<double> t, v;

    void add(double time, double value)
    {
        t.push_back(time);
        v.push_back(value);
    }

    double at(double time) const
    {
        if (time <= t.front())
            return v.front();
        for (std::size_t k = 1; k < t.size(); ++k)
            if (time <= t[k])
                return v[k - 1] + (v[k] - v[k - 1]) * (time - t[k - 1]) / (t[k] - t[k - 1]);
        return v.back();
    }
};

// Rising edges at the given times, falling half a period later, 0 to 1.8 V.
Wave clock(const std::vector<double>& rising, double half, double transition)
{
    Wave wave;
    wave.add(0, 0);
    for (double edge : rising) {
        wave.add(edge - transition / 2, 0);
        wave.add(edge + transition / 2, 1.8);
        wave.add(edge + half - transition / 2, 1.8);
        wave.add(edge + half + transition / 2, 0);
    }
    return wave;
}

// Samples every wave at the union of their corners, so linear interpolation stays exact.
std::string table(const std::vector<std::string>& names, const std::vector<Wave>& waves)
{
    std::vector<double> times;
    for (const Wave& wave : waves)
        times.insert(times.end(), wave.t.begin(), wave.t.end());
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    std::ostringstream text;
    text << "time";
    for (const std::string& name : names)
        text << " " << name;
    text << "\n";
    for (double time : times) {
        text << number(time);
        for (const Wave& wave : waves)
            text << " " << number(wave.at(time));
        text << "\n";
    }
    return text.str();
}

std::string rows(const std::string& header, const std::vector<std::vector<double>>& data)
{
    std::ostringstream text;
    text << header << "\n";
    for (const std::vector<double>& row : data) {
        for (std::size_t k = 0; k < row.size(); ++k)
            text << (k ? " " : "") << number(row[k]);
        text << "\n";
    }
    return text.str();
}

// A 1 GHz clock and a gate rising after the given numbers of clock edges; third argument: how
// many gate intervals (the pattern first, second, then second again)
std::string counting_table(int first, int second, int intervals)
{
    std::vector<double> gates;
    double at = 2.25e-9;
    gates.push_back(at);
    for (int k = 0; k < intervals; ++k) {
        at += (k == 0 ? first : second) * 1e-9;
        gates.push_back(at);
    }
    if (intervals == 0)
        gates.clear();
    std::ostringstream text;
    text << "time clk div\n";
    const double stop = at + 3e-9;
    for (double time = 0; time < stop; time += 0.125e-9) {
        const double phase = time * 1e9 - static_cast<long>(time * 1e9);
        double gate = 0;
        for (double g : gates)
            if (time >= g && time < g + 0.5e-9)
                gate = 1.8;
        text << number(time) << " " << (phase < 0.5 ? 1.8 : 0.0) << " " << gate << "\n";
    }
    return text.str();
}

// Checks

std::string near(const Result& result, const std::string& name, double expected, double tolerance)
{
    if (result.status != 0)
        return "exit " + std::to_string(result.status);
    const auto found = result.figures.find(name);
    if (found == result.figures.end())
        return name + " not printed";
    if (!(std::fabs(found->second - expected) <= tolerance))
        return name + " = " + number(found->second) + ", expected " + number(expected);
    return "";
}

std::string all(const std::vector<std::string>& checks)
{
    for (const std::string& check : checks)
        if (!check.empty())
            return check;
    return "";
}

std::string fails(const Result& result)
{
    if (result.status != 2)
        return "exit " + std::to_string(result.status) + ", expected 2";
    if (!result.figures.empty() || !result.edges.empty())
        return "printed a figure from a bad input";
    return "";
}

// Phase test bench: reference every 25 ns, divider offset by the given errors in ps.
std::string phase_table(const std::vector<double>& error_ps)
{
    const double period = 25e-9;
    std::vector<double> ref, div;
    for (std::size_t k = 0; k < error_ps.size(); ++k) {
        ref.push_back(5e-9 + k * period);
        if (!std::isnan(error_ps[k]))
            div.push_back(ref.back() + error_ps[k] * 1e-12);
    }
    return write("phase.txt", table({"v(ref)", "v(div)"}, {clock(ref, period / 2, 50e-12), clock(div, period / 2, 50e-12)}));
}

std::vector<double> decaying(std::size_t count)
{
    std::vector<double> error;
    for (std::size_t k = 0; k < count; ++k)
        error.push_back(5 + 800 * std::pow(0.6, k));
    return error;
}

// Clock at 640 MHz with phase modulation of peak amplitude radians at fm.
std::string spur_table(double amplitude, double fm, double length)
{
    const double period = 1e-6 / 640;
    std::vector<double> rising;
    for (int n = 1; n * period < length; ++n) {
        const double ideal = n * period;
        rising.push_back(ideal - amplitude / (2 * pi) * period * std::sin(2 * pi * fm * ideal + 0.7));
    }
    return write("spur.txt", table({"v(p0)"}, {clock(rising, period / 2, 40e-12)}));
}

std::string spur_check(double amplitude, double fm, double length, double measured_fm)
{
    const std::string path = spur_table(amplitude, fm, length);
    const Result result = run("spur " + path + " --col 'v(p0)' --level 0.9 --fm " + number(measured_fm));
    return all({near(result, "spur_dbc", 20 * std::log10(amplitude / 2), 0.5), near(result, "carrier_mhz", 640, 0.01)});
}

// Ramp from start to end over 0 to 10 ns, then flat until 100 ns, sampled every 0.5 ns.
std::string settle_table(double start, double end, const std::map<int, double>& glitches)
{
    std::vector<std::vector<double>> data;
    for (int k = 0; k <= 200; ++k) {
        const double time = k * 0.5e-9;
        double value = time < 10e-9 ? start + (end - start) * time / 10e-9 : end;
        const auto glitch = glitches.find(k);
        if (glitch != glitches.end())
            value = glitch->second;
        data.push_back({time, value});
    }
    return write("settle.txt", rows("time v(vwell)", data));
}

// The settle ramp with a 0.2 sine ripple of 2 ns period on top, sampled every 0.5 ns.
std::string ripple_table()
{
    std::vector<std::vector<double>> data;
    for (int k = 0; k <= 200; ++k) {
        const double time = k * 0.5e-9;
        const double ramp = time < 10e-9 ? time / 10e-9 : 1.0;
        data.push_back({time, ramp + 0.2 * std::sin(2 * pi * time / 2e-9)});
    }
    return rows("time v(vwell)", data);
}

// Power bench: 1.8 V supply, 1 mA until 50 ns, 2 mA from 51 ns, sampled every 1 ns.
std::string power_table(double sign)
{
    std::vector<std::vector<double>> data;
    for (int k = 0; k <= 100; ++k)
        data.push_back({k * 1e-9, 1.8, sign * (k <= 50 ? 1e-3 : 2e-3)});
    return write("power.txt", rows("time v(vdd) i(vdd)", data));
}

// Bands at codes 0, 128 and 255 with the given middle frequencies and spans.
std::string band_table(const std::vector<double>& middle, const std::vector<double>& span)
{
    std::vector<std::vector<double>> data;
    for (std::size_t b = 0; b < middle.size(); ++b) {
        data.push_back({double(b), 0, 1.77, middle[b] - span[b] / 2});
        data.push_back({double(b), 128, 1.65, middle[b]});
        data.push_back({double(b), 255, 1.48, middle[b] + span[b] / 2});
    }
    return write("bands.txt", rows("band code vwell_v freq_mhz", data));
}

// TDC conversions over one DCO period with an ideal vernier of the given step. Each word's stop
// phase follows the octant of the word before, and the chain sees the time to that phase's edge
// plus a fixed 100 ps.
const double spacing = 1562.5 / 8;
const int stages = 40;

std::vector<double> coarse_bits(double delay)
{
    std::vector<double> bits;
    for (int k = 0; k < 8; ++k) {
        const double since = std::fmod(delay - k * spacing + 16 * spacing, 8 * spacing);
        bits.push_back(since < 4 * spacing ? 1 : 0);
    }
    return bits;
}

void thermometer(std::vector<double>& row, int code)
{
    for (int i = 0; i < stages; ++i)
        row.push_back(i < code ? 1 : 0);
}

std::vector<std::vector<double>> tdc_rows(double step, bool downwards = false)
{
    std::vector<double> delays;
    for (double delay = 0.5; delay < 8 * spacing; delay += 2.5)
        delays.push_back(delay);
    if (downwards)
        std::reverse(delays.begin(), delays.end());

    std::vector<std::vector<double>> data;
    std::vector<double> previous = coarse_bits(delays.front());
    for (double delay : delays) {
        const std::vector<double> coarse = coarse_bits(delay);
        int stop = 0;
        for (int j = 0; j < 8; ++j)
            if (previous[(j + 7) % 8] > 0.5 && previous[j] < 0.5)
                stop = j;
        double tau = std::fmod(stop * spacing - delay + 10 * spacing, 8 * spacing) - 2 * spacing;
        std::vector<double> row = {delay};
        row.insert(row.end(), coarse.begin(), coarse.end());
        row.insert(row.end(), previous.begin(), previous.end());
        thermometer(row, std::min(stages, std::max(0, static_cast<int>(std::floor((tau + 100) / step)))));
        row.push_back(1);
        data.push_back(row);
        previous = coarse;
    }
    return data;
}

std::string tdc_header()
{
    std::string header = "delay_ps c0 c1 c2 c3 c4 c5 c6 c7 pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7";
    for (int i = 0; i < stages; ++i)
        header += " f" + std::to_string(i);
    return header + " done";
}

Result tdc_run(const std::vector<std::vector<double>>& data)
{
    const std::string path = write("tdc.txt", rows(tdc_header(), data));
    return run("tdc " + path + " --spacing-ps " + number(spacing) + " --cover-ps " + number(spacing) + " --stages 40");
}

// set a word's code, keeping it a clean thermometer
void recode(std::vector<double>& row, int code)
{
    for (int i = 0; i < stages; ++i)
        row[17 + i] = i < code ? 1 : 0;
}

int code_of(const std::vector<double>& row)
{
    int code = 0;
    for (int i = 0; i < stages; ++i)
        code += static_cast<int>(row[17 + i]);
    return code;
}

// vernier words: start-to-stop delay from -20 to 600 ps against a chain of the given step, which
// reads the delay in steps plus the offset, rounded
std::vector<std::vector<double>> vernier_rows(double step, double offset = 0)
{
    std::vector<std::vector<double>> data;
    for (double delay = -20; delay <= 600; delay += 7) {
        std::vector<double> row = {delay};
        const int code = static_cast<int>(std::floor(delay / step + offset + 0.5));
        thermometer(row, std::min(stages, std::max(0, code)));
        row.push_back(1);
        data.push_back(row);
    }
    return data;
}

Result vernier_run(const std::vector<std::vector<double>>& data)
{
    std::string header = "delay_ps";
    for (int i = 0; i < stages; ++i)
        header += " f" + std::to_string(i);
    return run("vernier " + write("vernier.txt", rows(header + " done", data)) + " --cover-ps 200 --stages 40");
}

std::string monotonic_table(const std::vector<double>& x, const std::vector<double>& y)
{
    std::vector<std::vector<double>> data;
    for (std::size_t k = 0; k < x.size(); ++k)
        data.push_back({x[k], y[k]});
    return write("sweep.txt", rows("code freq_mhz", data));
}

std::vector<double> counting(std::size_t count)
{
    std::vector<double> x;
    for (std::size_t k = 0; k < count; ++k)
        x.push_back(double(k));
    return x;
}

struct Case {
    const char* name;
    std::function<std::string()> body;
};

std::vector<Case> cases()
{
    const std::string clk = case_dir + "/wrdata_clock.txt";
    return {
        // edges
        {"edges rising from wrdata", [=] {
             const Result r = run("edges " + clk + " --col 'v(clk)' --level 0.9");
             if (r.status != 0 || r.edges.size() != 2)
                 return std::string("expected two rising edges");
             if (std::fabs(r.edges[0] - 1.05e-9) > 1e-15 || std::fabs(r.edges[1] - 3.1e-9) > 1e-15)
                 return "edges at " + number(r.edges[0]) + " " + number(r.edges[1]);
             return std::string();
         }},
        {"edges falling", [=] {
             const Result r = run("edges " + clk + " --col 'v(clk)' --level 0.9 --fall");
             if (r.status != 0 || r.edges.size() != 1 || std::fabs(r.edges[0] - 2.05e-9) > 1e-15)
                 return std::string("expected one falling edge at 2.05 ns");
             return std::string();
         }},
        {"edges window", [=] {
             const Result r = run("edges " + clk + " --col 'v(clk)' --level 0.9 --from 2e-9 --to 4e-9");
             if (r.status != 0 || r.edges.size() != 1 || std::fabs(r.edges[0] - 3.1e-9) > 1e-15)
                 return std::string("expected one edge at 3.1 ns");
             return std::string();
         }},
        {"edges first column as time", [] {
             const std::string path = write("scale.txt", "t_s v(a)\n0 0\n1e-9 1\n2e-9 0\n3e-9 1\n");
             const Result r = run("edges " + path + " --col 'v(a)' --level 0.25");
             if (r.status != 0 || r.edges.size() != 2 || std::fabs(r.edges[1] - 2.25e-9) > 1e-15)
                 return std::string("expected rising edges at 0.25 and 2.25 ns");
             return std::string();
         }},
        {"edges time not increasing", [] {
             const std::string path = write("back.txt", "time v(a)\n0 0\n2e-9 1\n1e-9 0\n3e-9 1\n");
             return fails(run("edges " + path + " --col 'v(a)' --level 0.5"));
         }},

        // phase
        {"phase decaying error", [] {
             const std::vector<double> error = decaying(20);
             double worst = 0, sum = 0;
             for (std::size_t k = 10; k < 20; ++k) {
                 worst = std::max(worst, error[k]);
                 sum += error[k];
             }
             const Result r = run("phase " + phase_table(error) + " --ref 'v(ref)' --div 'v(div)' --level 0.9");
             return all({near(r, "start_err_ps", 805, 0.01), near(r, "lock_err_ps", worst, 0.01),
                         near(r, "lock_mean_ps", sum / 10, 0.01), near(r, "settle_cycles", 5, 0),
                         near(r, "ref_edges", 20, 0)});
         }},
        {"phase tol moves settling", [] {
             const Result r = run("phase " + phase_table(decaying(20)) + " --ref 'v(ref)' --div 'v(div)' --level 0.9 --tol 300");
             return near(r, "settle_cycles", 2, 0);
         }},
        {"phase worst error early in window", [] {
             std::vector<double> error(20, 20);
             error[9] = 90;
             error[10] = -60;
             const Result r = run("phase " + phase_table(error) + " --ref 'v(ref)' --div 'v(div)' --level 0.9");
             return all({near(r, "lock_err_ps", 60, 0.01), near(r, "lock_mean_ps", 12, 0.01)});
         }},
        {"phase worst error late in window", [] {
             std::vector<double> error(20, 20);
             error[9] = 90;
             error[19] = -60;
             const Result r = run("phase " + phase_table(error) + " --ref 'v(ref)' --div 'v(div)' --level 0.9");
             return all({near(r, "lock_err_ps", 60, 0.01), near(r, "lock_mean_ps", 12, 0.01)});
         }},
        {"phase divider early is negative", [] {
             const Result r = run("phase " + phase_table(std::vector<double>(16, -30)) +
                                  " --ref 'v(ref)' --div 'v(div)' --level 0.9 --last 8");
             return all({near(r, "lock_mean_ps", -30, 0.01), near(r, "start_err_ps", 30, 0.01),
                         near(r, "settle_cycles", 0, 0)});
         }},
        {"phase missing divider edge", [] {
             std::vector<double> error(20, 20);
             error[5] = std::nan("");
             return fails(run("phase " + phase_table(error) + " --ref 'v(ref)' --div 'v(div)' --level 0.9"));
         }},
        {"phase too few reference edges", [] {
             const std::string path = phase_table(std::vector<double>(20, 20));
             return all({fails(run("phase " + path + " --ref 'v(ref)' --div 'v(div)' --level 0.9 --last 19")),
                         near(run("phase " + path + " --ref 'v(ref)' --div 'v(div)' --level 0.9 --last 18"), "ref_edges", 20, 0)});
         }},
        {"phase never settles", [] {
             std::vector<double> error(20, 20);
             error[19] = 150;
             const Result r = run("phase " + phase_table(error) + " --ref 'v(ref)' --div 'v(div)' --level 0.9");
             return all({near(r, "settled", 0, 0), near(r, "settle_cycles", 20, 0), near(r, "lock_err_ps", 150, 0.01)});
         }},

        // settle
        {"settle through ripple on its mean", [] {
             const std::string table = write("settle_ripple.txt", ripple_table());
             return all({fails(run("settle " + table + " --col 'v(vwell)' --t0 1e-9 --tol 0.1")),
                         near(run("settle " + table + " --col 'v(vwell)' --t0 1e-9 --tol 0.1 --mean 2e-9"), "settle_ns", 8, 1e-6)});
         }},
        {"settle ignores what lies past --to", [] {
             const std::string table = settle_table(0, 1, {{190, 3.0}});
             return all({fails(run("settle " + table + " --col 'v(vwell)' --t0 0 --tol 0.1")),
                         near(run("settle " + table + " --col 'v(vwell)' --t0 0 --tol 0.1 --to 80e-9"), "settle_ns", 9, 1e-6)});
         }},
        {"settle mean wider than the data", [] {
             return fails(run("settle " + settle_table(0, 1, {}) + " --col 'v(vwell)' --t0 0 --tol 0.1 --mean 1e-6"));
         }},
        {"settle rising ramp", [] {
             return near(run("settle " + settle_table(0, 1, {}) + " --col 'v(vwell)' --t0 0 --tol 0.1"), "settle_ns", 9, 1e-6);
         }},
        {"settle from later t0", [] {
             return near(run("settle " + settle_table(0, 1, {}) + " --col 'v(vwell)' --t0 2e-9 --tol 0.1"), "settle_ns", 7, 1e-6);
         }},
        {"settle falling ramp", [] {
             return near(run("settle " + settle_table(2, 1, {}) + " --col 'v(vwell)' --t0 0 --tol 0.1"), "settle_ns", 9, 1e-6);
         }},
        {"settle last excursion counts", [] {
             const std::string larger_first = settle_table(0, 1, {{40, 1.5}, {80, 1.3}});
             const Result first = run("settle " + larger_first + " --col 'v(vwell)' --t0 0 --tol 0.1");
             const std::string larger_last = settle_table(0, 1, {{40, 1.3}, {80, 0.5}});
             const Result last = run("settle " + larger_last + " --col 'v(vwell)' --t0 0 --tol 0.1");
             return all({near(first, "settle_ns", 40 + 0.5 * 2 / 3, 1e-6), near(last, "settle_ns", 40 + 0.5 * 0.4 / 0.5, 1e-6)});
         }},
        {"settle given final", [] {
             return near(run("settle " + settle_table(0, 1, {}) + " --col 'v(vwell)' --t0 0 --tol 0.1 --final 1.05"), "settle_ns", 9.5, 1e-6);
         }},
        {"settle not settled", [] {
             std::vector<std::vector<double>> data;
             for (int k = 0; k <= 100; ++k)
                 data.push_back({k * 1e-9, k / 100.0});
             const std::string path = write("late.txt", rows("time v(vwell)", data));
             return all({fails(run("settle " + path + " --col 'v(vwell)' --t0 0 --tol 0.01")),
                         fails(run("settle " + settle_table(0, 1, {}) + " --col 'v(vwell)' --t0 0 --tol 0.1 --final 0.5"))});
         }},
        {"settle t0 outside data", [] {
             const std::string path = settle_table(0, 1, {});
             return all({fails(run("settle " + path + " --col 'v(vwell)' --t0 200e-9 --tol 0.1")),
                         fails(run("settle " + path + " --col 'v(vwell)' --t0 -1e-9 --tol 0.1"))});
         }},

        // spur
        {"spur 0.01 rad over three periods", [] { return spur_check(0.01, 1e6, 3e-6, 1e6); }},
        {"spur 0.02 rad over two periods", [] { return spur_check(0.02, 1e6, 2.05e-6, 1e6); }},
        {"spur 0.001 rad at 1.3 MHz", [] { return spur_check(0.001, 1.3e6, 4e-6, 1.3e6); }},
        {"spur tone elsewhere stays low", [] {
             const std::string path = spur_table(0.01, 3e6, 3e-6);
             const Result r = run("spur " + path + " --col 'v(p0)' --level 0.9 --fm 1e6");
             if (r.status != 0 || !r.figures.count("spur_dbc"))
                 return std::string("no figure");
             if (r.figures.at("spur_dbc") > 20 * std::log10(0.005) - 20)
                 return "spur_dbc = " + number(r.figures.at("spur_dbc"));
             return std::string();
         }},
        {"spur fewer than two periods", [] {
             return fails(run("spur " + spur_table(0.01, 1e6, 1.5e-6) + " --col 'v(p0)' --level 0.9 --fm 1e6"));
         }},
        {"spur fewer than 20 edges", [] {
             return fails(run("spur " + spur_table(0.01, 1e6, 3e-6) + " --col 'v(p0)' --level 0.9 --fm 200e6 --to 25e-9"));
         }},

        // power
        {"power known mean", [] {
             return near(run("power " + power_table(-1) + " --v 'v(vdd)' --i 'i(vdd)'"), "power_mw", 2.691, 1e-9);
         }},
        {"power window", [] {
             const std::string path = power_table(-1);
             return all({near(run("power " + path + " --v 'v(vdd)' --i 'i(vdd)' --from 60e-9"), "power_mw", 3.6, 1e-9),
                         near(run("power " + path + " --v 'v(vdd)' --i 'i(vdd)' --from 25.5e-9 --to 75.5e-9"), "power_mw", 2.7, 1e-9)});
         }},
        {"power sign of branch current", [] {
             return near(run("power " + power_table(1) + " --v 'v(vdd)' --i 'i(vdd)' --to 40e-9"), "power_mw", -1.8, 1e-9);
         }},
        {"power ramped supply", [] {
             std::vector<std::vector<double>> data;
             for (int k = 0; k <= 10; ++k)
                 data.push_back({k * 1e-9, 0.18 * k, -1e-3});
             const std::string path = write("ramp.txt", rows("time v(vdd) i(vdd)", data));
             return near(run("power " + path + " --v 'v(vdd)' --i 'i(vdd)'"), "power_mw", 0.9, 1e-9);
         }},
        {"power window outside data", [] {
             return fails(run("power " + power_table(-1) + " --v 'v(vdd)' --i 'i(vdd)' --to 200e-9"));
         }},

        // bands
        {"bands even overlap and range", [] {
             const Result r = run("bands " + band_table({700, 660, 620, 580}, {60, 60, 60, 60}));
             return all({near(r, "dco_overlap", 1.5, 1e-9), near(r, "dco_fmin_mhz", 550, 1e-9),
                         near(r, "dco_fmax_mhz", 730, 1e-9), near(r, "dco_monotonic_fails", 0, 0)});
         }},
        {"bands worst pair first", [] {
             return near(run("bands " + band_table({700, 650, 620, 590}, {60, 60, 60, 60})), "dco_overlap", 1.2, 1e-9);
         }},
        {"bands worst pair last", [] {
             return near(run("bands " + band_table({700, 670, 640, 590}, {60, 60, 60, 60})), "dco_overlap", 1.2, 1e-9);
         }},
        {"bands narrow span sets overlap", [] {
             return near(run("bands " + band_table({700, 660, 620, 580}, {60, 60, 30, 60})), "dco_overlap", 0.75, 1e-9);
         }},
        {"bands outside range ignored", [] {
             return near(run("bands " + band_table({700, 650, 620, 590}, {60, 60, 60, 60}) + " --low 560 --high 640"),
                         "dco_overlap", 2, 1e-9);
         }},
        {"bands monotonic fails", [] {
             std::vector<std::vector<double>> data = {
                 {0, 0, 1.77, 670}, {0, 128, 1.65, 700}, {0, 255, 1.48, 730},
                 {1, 0, 1.77, 630}, {1, 128, 1.65, 660}, {1, 255, 1.48, 650},
                 {2, 0, 1.77, 630}, {2, 128, 1.65, 660}, {2, 255, 1.48, 690}};
             const Result r = run("bands " + write("bands.txt", rows("band code vwell_v freq_mhz", data)));
             return all({near(r, "dco_monotonic_fails", 2, 0), near(r, "dco_overlap", 0, 1e-9)});
         }},
        {"bands missing code", [] {
             std::vector<std::vector<double>> data = {
                 {0, 0, 1.77, 670}, {0, 128, 1.65, 700}, {0, 255, 1.48, 730},
                 {1, 0, 1.77, 630}, {1, 128, 1.65, 660}};
             return fails(run("bands " + write("bands.txt", rows("band code vwell_v freq_mhz", data))));
         }},

        // tdc
        {"tdc 9 ps step", [] {
             const Result r = tdc_run(tdc_rows(9));
             return all({near(r, "tdc_step_ps", 9, 0.1), near(r, "tdc_k", spacing / 9, 0.25),
                         near(r, "tdc_cover", 40 * 9 / spacing, 0.02), near(r, "tdc_missed", 0, 0),
                         near(r, "tdc_wrong", 0, 0), near(r, "tdc_bubbles", 0, 0),
                         near(r, "tdc_monotonic_fails", 0, 0), near(r, "tdc_max_err_ps", 4.5, 0.6),
                         near(r, "tdc_fails", 0, 0)});
         }},
        {"tdc 13 ps step swept downwards", [] {
             const Result r = tdc_run(tdc_rows(13, true));
             return all({near(r, "tdc_step_ps", 13, 0.15), near(r, "tdc_fails", 0, 0), near(r, "tdc_max_err_ps", 6.5, 0.8)});
         }},
        {"tdc dropped words", [] {
             std::vector<std::vector<double>> data = tdc_rows(9);
             data[20].back() = 0;
             recode(data[400], 40);
             recode(data[100], 0);
             Result r = tdc_run(data);
             return all({near(r, "tdc_missed", 3, 0), near(r, "tdc_fails", 3, 0)});
         }},
        {"tdc bubble", [] {
             std::vector<std::vector<double>> data = tdc_rows(9);
             data[300][17 + 30] = 1;
             const Result r = tdc_run(data);
             return all({near(r, "tdc_bubbles", 1, 0), near(r, "tdc_fails", 1, 0)});
         }},
        {"tdc garbled previous coarse", [] {
             std::vector<std::vector<double>> data = tdc_rows(9);
             for (int k = 9; k <= 16; ++k)
                 data[200][k] = 1;
             const Result r = tdc_run(data);
             return all({near(r, "tdc_wrong", 1, 0), near(r, "tdc_fails", 1, 0)});
         }},
        {"tdc wrong word early and late", [] {
             std::vector<std::vector<double>> early = tdc_rows(9), late = tdc_rows(9);
             recode(early[10], code_of(early[10]) + 5);
             recode(late[600], code_of(late[600]) + 5);
             const Result a = tdc_run(early), b = tdc_run(late);
             return all({near(a, "tdc_wrong", 1, 0), near(a, "tdc_max_err_ps", 45, 5),
                         near(b, "tdc_wrong", 1, 0), near(b, "tdc_max_err_ps", 45, 5)});
         }},
        {"tdc missing fine column", [] {
             const std::string path = write("tdc_short.txt", rows(tdc_header(), tdc_rows(9)));
             return fails(run("tdc " + path + " --spacing-ps " + number(spacing) + " --cover-ps 200 --stages 41"));
         }},

        // vernier
        {"vernier 12 ps step", [] {
             const Result r = vernier_run(vernier_rows(12));
             return all({near(r, "vernier_step_ps", 12, 0.1), near(r, "vernier_cover", 40 * 12 / 200.0, 0.01),
                         near(r, "vernier_code_min", 0, 0), near(r, "vernier_code_max", 40, 0),
                         near(r, "vernier_fails", 0, 0)});
         }},
        {"vernier count at zero delay", [] {
             const Result early = vernier_run(vernier_rows(12, 3.5)), late = vernier_run(vernier_rows(15, -1.5));
             return all({near(early, "vernier_offset_steps", 3.5, 0.15), near(early, "vernier_step_ps", 12, 0.1),
                         near(late, "vernier_offset_steps", -1.5, 0.15), near(late, "vernier_step_ps", 15, 0.15)});
         }},
        {"vernier rows in either order", [] {
             std::vector<std::vector<double>> data = vernier_rows(20);
             const Result a = vernier_run(data);
             std::reverse(data.begin(), data.end());
             const Result b = vernier_run(data);
             return all({near(a, "vernier_step_ps", 20, 0.2), near(b, "vernier_step_ps", 20, 0.2),
                         near(a, "vernier_fails", 0, 0), near(b, "vernier_fails", 0, 0)});
         }},
        {"vernier arbiter with its inputs swapped", [] {
             std::vector<std::vector<double>> data = vernier_rows(12);
             for (auto& row : data)
                 row[1 + 17] = 1 - row[1 + 17];
             const Result r = vernier_run(data);
             return all({near(r, "vernier_bubbles", static_cast<double>(data.size()) - 4, 4)});
         }},
        {"vernier falling code and missing done", [] {
             std::vector<std::vector<double>> data = vernier_rows(12);
             for (int i = 0; i < stages; ++i)
                 data[30][1 + i] = i < 3 ? 1 : 0;
             data[40].back() = 0;
             const Result r = vernier_run(data);
             return all({near(r, "vernier_falls", 1, 0), near(r, "vernier_missing", 1, 0), near(r, "vernier_fails", 2, 0)});
         }},
        {"vernier garbled bit", [] {
             std::vector<std::vector<double>> data = vernier_rows(12);
             data[5][3] = 0.5;
             return fails(vernier_run(data));
         }},

        // monotonic
        // count
        {"count sixteen per gate", [] {
             return all({near(run("count " + write("count_a.txt", counting_table(16, 16, 3)) +
                                  " --clock clk --gate div --level 0.9"), "count_min", 16, 0),
                         near(run("count " + write("count_b.txt", counting_table(16, 16, 3)) +
                                  " --clock clk --gate div --level 0.9"), "intervals", 3, 0)});
         }},
        {"count short interval first", [] {
             const Result r = run("count " + write("count_c.txt", counting_table(15, 16, 3)) +
                                  " --clock clk --gate div --level 0.9");
             return all({near(r, "count_min", 15, 0), near(r, "count_max", 16, 0)});
         }},
        {"count short interval last", [] {
             const Result r = run("count " + write("count_d.txt", counting_table(16, 14, 3)) +
                                  " --clock clk --gate div --level 0.9");
             return all({near(r, "count_min", 14, 0), near(r, "count_max", 16, 0)});
         }},
        {"count needs two gate edges", [] {
             return fails(run("count " + write("count_e.txt", counting_table(16, 16, 0)) +
                              " --clock clk --gate div --level 0.9"));
         }},
        // word
        {"word most significant first", [] {
             const std::string table = write("word_a.txt", "time b2 b1 b0\n0 1.8 0 0\n1e-9 1.8 0 0\n2e-9 0 1.8 1.8\n3e-9 0 1.8 1.8\n");
             return all({near(run("word " + table + " --bits b2,b1,b0 --level 0.9 --at 0.5e-9"), "word", 4, 0),
                         near(run("word " + table + " --bits b2,b1,b0 --level 0.9 --at 2.5e-9"), "word", 3, 0),
                         near(run("word " + table + " --bits b0,b1,b2 --level 0.9 --at 0.5e-9"), "word", 1, 0)});
         }},
        {"word outside the data or a missing bit", [] {
             const std::string table = write("word_b.txt", "time b1 b0\n0 1.8 0\n1e-9 1.8 0\n");
             return all({fails(run("word " + table + " --bits b1,b0 --level 0.9 --at 2e-9")),
                         fails(run("word " + table + " --bits b1,b9 --level 0.9 --at 0.5e-9")),
                         fails(run("word " + table + " --bits b1,,b0 --level 0.9 --at 0.5e-9"))});
         }},
        // worst
        {"worst largest first", [] {
             const Result r = run("worst " + write("worst_a.txt", "step_ps\n27.5\n12\n19\n") + " --col step_ps --max");
             return all({near(r, "worst", 27.5, 0)});
         }},
        {"worst largest last", [] {
             const Result r = run("worst " + write("worst_b.txt", "step_ps\n12\n19\n27.5\n") + " --col step_ps --max");
             return all({near(r, "worst", 27.5, 0)});
         }},
        {"worst least first", [] {
             const Result r = run("worst " + write("worst_c.txt", "cover\n0.9\n1.4\n1.2\n") + " --col cover --min");
             return all({near(r, "worst", 0.9, 0)});
         }},
        {"worst least last", [] {
             const Result r = run("worst " + write("worst_d.txt", "cover\n1.4\n1.2\n0.9\n") + " --col cover --min");
             return all({near(r, "worst", 0.9, 0)});
         }},
        {"worst needs one direction", [] {
             const std::string table = write("worst_e.txt", "cover\n1.4\n0.9\n");
             return all({fails(run("worst " + table + " --col cover")),
                         fails(run("worst " + table + " --col cover --max --min"))});
         }},
        {"monotonic one dip", [] {
             std::vector<double> y = counting(10);
             y[5] = 3.5;
             const Result r = run("monotonic " + monotonic_table(counting(10), y) + " --x code --y freq_mhz");
             return all({near(r, "monotonic_fails", 1, 0), near(r, "max_jump", 2.5, 1e-12)});
         }},
        {"monotonic largest jump first", [] {
             const Result r = run("monotonic " + monotonic_table(counting(5), {0, 5, 6, 7, 8}) + " --x code --y freq_mhz");
             return all({near(r, "monotonic_fails", 0, 0), near(r, "max_jump", 5, 1e-12)});
         }},
        {"monotonic largest jump last", [] {
             const Result r = run("monotonic " + monotonic_table(counting(5), {0, 1, 2, 3, 8}) + " --x code --y freq_mhz");
             return all({near(r, "monotonic_fails", 0, 0), near(r, "max_jump", 5, 1e-12)});
         }},
        {"monotonic rows out of order", [] {
             const Result r = run("monotonic " + monotonic_table({3, 0, 2, 1}, {3, 0, 2, 1}) + " --x code --y freq_mhz");
             return all({near(r, "monotonic_fails", 0, 0), near(r, "max_jump", 1, 1e-12)});
         }},
        {"monotonic max jump counted", [] {
             const Result r = run("monotonic " + monotonic_table(counting(6), {0, 1, 0.5, 2.5, 7.5, 8}) +
                                  " --x code --y freq_mhz --max-jump 2.2");
             return all({near(r, "monotonic_fails", 2, 0), near(r, "max_jump", 5, 1e-12)});
         }},

        // bad input
        {"missing file", [] { return fails(run("edges /nonexistent/table.txt --col 'v(clk)' --level 0.9")); }},
        {"missing column", [=] { return fails(run("edges " + clk + " --col 'v(nope)' --level 0.9")); }},
        {"text in a number", [] {
             return fails(run("edges " + case_dir + "/text_in_number.txt --col 'v(clk)' --level 0.9"));
         }},
        {"ragged row", [] {
             return fails(run("power " + case_dir + "/ragged.txt --v 'v(clk)' --i 'i(vdd)'"));
         }},
        {"empty table", [] { return fails(run("edges " + case_dir + "/empty.txt --col 'v(clk)' --level 0.9")); }},
        {"no header", [] { return fails(run("edges " + case_dir + "/no_header.txt --col 'v(clk)' --level 0.9")); }},
        {"nan in data", [] { return fails(run("edges " + case_dir + "/nan.txt --col 'v(clk)' --level 0.9")); }},
        {"inf in data", [] {
             const std::string path = write("inf.txt", "time v(a)\n0 0\n1e-9 inf\n");
             return fails(run("edges " + path + " --col 'v(a)' --level 0.5"));
         }},
        {"bad arguments", [=] {
             return all({fails(run("nosuch " + clk)), fails(run("edges " + clk + " --col 'v(clk)'")),
                         fails(run("edges " + clk + " --col 'v(clk)' --level 0.9 --bogus 1")),
                         fails(run("edges " + clk + " --col 'v(clk)' --level 0.9V")),
                         fails(run("phase " + clk + " --ref 'v(clk)' --div 'v(clk)' --level 0.9 --last 2.5"))});
         }},
        {"garbled tables in other commands", [] {
             const std::string ragged = case_dir + "/ragged.txt", text = case_dir + "/text_in_number.txt";
             return all({fails(run("bands " + ragged)), fails(run("tdc " + text + " --spacing-ps 195 --cover-ps 195 --stages 24")),
                         fails(run("settle " + text + " --col 'v(clk)' --t0 0 --tol 0.1")),
                         fails(run("spur " + ragged + " --col 'v(clk)' --level 0.9 --fm 1e6")),
                         fails(run("monotonic " + case_dir + "/empty.txt --x time --y 'v(clk)'"))});
         }},
    };
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: run_tests MEAS_BINARY CASE_DIR\n";
        return 2;
    }
    meas_binary = argv[1];
    case_dir = argv[2];

    char folder[] = "/tmp/meas_tests.XXXXXX";
    if (!mkdtemp(folder)) {
        std::cerr << "run_tests: cannot make a scratch folder\n";
        return 2;
    }
    scratch = folder;

    int passed = 0, failed = 0;
    for (const Case& test : cases()) {
        const std::string problem = test.body();
        if (problem.empty()) {
            ++passed;
        } else {
            ++failed;
            std::cout << "FAIL " << test.name << ": " << problem << "\n";
        }
    }
    std::filesystem::remove_all(scratch);

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
