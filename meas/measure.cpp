#include "measure.hpp"

#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <numeric>

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;

// Argument helpers

double whole_number(const Options& options, const std::string& name, double least)
{
    const double value = options.number(name);
    if (value != std::floor(value) || value < least)
        throw Failure("--" + name + " must be a whole number of at least " +
                      std::to_string(static_cast<long long>(least)));
    return value;
}

double positive(const Options& options, const std::string& name)
{
    const double value = options.number(name);
    if (!(value > 0))
        throw Failure("--" + name + " must be positive");
    return value;
}

// Waveform helpers

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              bool falling, double from, double to)
{
    std::vector<double> found;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const bool crossed = falling ? (v[k - 1] > level && v[k] <= level)
                                     : (v[k - 1] < level && v[k] >= level);
        if (!crossed)
            continue;
        const double at = t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]);
        if (at >= from && at <= to)
            found.push_back(at);
    }
    return found;
}

double value_at(const std::vector<double>& t, const std::vector<double>& y, double at)
{
    const std::size_t k = std::upper_bound(t.begin(), t.end(), at) - t.begin();
    if (k == 0)
        return y.front();
    if (k == t.size())
        return y.back();
    return y[k - 1] + (y[k] - y[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1]);
}

void window(const Options& options, const std::vector<double>& t, double& from, double& to)
{
    from = options.number("from", t.front());
    to = options.number("to", t.back());
    if (!(to > from))
        throw Failure("--to must be later than --from");
}

// Small dense solve for least-squares normal equations
std::vector<long double> solve(std::vector<std::vector<long double>> a, std::vector<long double> b)
{
    const std::size_t n = b.size();
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < n; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col]))
                pivot = row;
        if (a[pivot][col] == 0)
            throw Failure("least-squares fit is singular");
        std::swap(a[pivot], a[col]);
        std::swap(b[pivot], b[col]);
        for (std::size_t row = col + 1; row < n; ++row) {
            const long double factor = a[row][col] / a[col][col];
            for (std::size_t k = col; k < n; ++k)
                a[row][k] -= factor * a[col][k];
            b[row] -= factor * b[col];
        }
    }
    std::vector<long double> x(n);
    for (std::size_t row = n; row-- > 0;) {
        long double sum = b[row];
        for (std::size_t k = row + 1; k < n; ++k)
            sum -= a[row][k] * x[k];
        x[row] = sum / a[row][row];
    }
    return x;
}

}  // namespace

// Options

Options::Options(const std::vector<std::string>& words, const std::set<std::string>& valued,
                 const std::set<std::string>& flags)
{
    for (std::size_t k = 0; k < words.size(); ++k) {
        const std::string& word = words[k];
        if (word.size() > 2 && word.compare(0, 2, "--") == 0) {
            const std::string name = word.substr(2);
            if (values_.count(name))
                throw Failure(word + " given twice");
            if (flags.count(name)) {
                values_[name] = "1";
            } else if (valued.count(name)) {
                if (k + 1 == words.size())
                    throw Failure(word + " needs a value");
                values_[name] = words[++k];
            } else {
                throw Failure("unknown option " + word);
            }
        } else if (file_.empty()) {
            file_ = word;
        } else {
            throw Failure("unexpected argument '" + word + "'");
        }
    }
    if (file_.empty())
        throw Failure("no input file given");
}

bool Options::given(const std::string& name) const { return values_.count(name) != 0; }

std::string Options::text(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw Failure("missing --" + name);
    return found->second;
}

double Options::number(const std::string& name) const { return parse_number(text(name), "--" + name); }

double Options::number(const std::string& name, double fallback) const
{
    return given(name) ? number(name) : fallback;
}

// edges

Figures edges(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& t = table.time();
    const std::vector<double>& v = table.column(options.text("col"));
    double from, to;
    window(options, t, from, to);

    Figures figures;
    for (double at : crossings(t, v, options.number("level"), options.given("fall"), from, to))
        figures.push_back({"edge", at, false});
    return figures;
}

// phase

Figures phase(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& t = table.time();
    const double level = options.number("level");
    const std::size_t last = options.given("last") ? static_cast<std::size_t>(whole_number(options, "last", 1)) : 10;
    const double tol = options.number("tol", 100);
    if (!(tol > 0))
        throw Failure("--tol must be positive");

    const double inf = std::numeric_limits<double>::infinity();
    const std::vector<double> ref = crossings(t, table.column(options.text("ref")), level, false, -inf, inf);
    const std::vector<double> div = crossings(t, table.column(options.text("div")), level, false, -inf, inf);
    if (ref.size() < last + 2)
        throw Failure(std::to_string(ref.size()) + " reference edges, need at least " +
                      std::to_string(last + 2));
    if (div.empty())
        throw Failure("no divider edges");

    // pair each reference edge with the nearest divider edge
    std::vector<double> error(ref.size());
    for (std::size_t k = 0; k < ref.size(); ++k) {
        const double period = k + 1 < ref.size() ? ref[k + 1] - ref[k] : ref[k] - ref[k - 1];
        const std::size_t after = std::lower_bound(div.begin(), div.end(), ref[k]) - div.begin();
        double nearest = after < div.size() ? div[after] : div.back();
        if (after > 0 && std::fabs(div[after - 1] - ref[k]) < std::fabs(nearest - ref[k]))
            nearest = div[after - 1];
        if (std::fabs(nearest - ref[k]) > period / 2)
            throw Failure("reference edge " + std::to_string(k) + " has no divider edge within half a period");
        error[k] = (nearest - ref[k]) * 1e12;
    }

    double worst = 0, sum = 0;
    for (std::size_t k = ref.size() - last; k < ref.size(); ++k) {
        worst = std::max(worst, std::fabs(error[k]));
        sum += error[k];
    }

    // A loop that has not settled by the last edge is a result, not a fault: settle_cycles is then
    // the number of reference edges and settled is 0, while lock_err_ps carries the miss.
    std::size_t settled = ref.size();
    while (settled > 0 && std::fabs(error[settled - 1]) <= tol)
        --settled;

    return {{"start_err_ps", std::fabs(error[0]), false},
            {"lock_err_ps", worst, false},
            {"lock_mean_ps", sum / static_cast<double>(last), false},
            {"settle_cycles", static_cast<double>(settled), true},
            {"settled", settled < ref.size() ? 1.0 : 0.0, true},
            {"ref_edges", static_cast<double>(ref.size()), true}};
}

// settle

Figures settle(const Options& options)
{
    const Table table = Table::read(options.file());
    std::vector<double> t = table.time();
    std::vector<double> y = table.column(options.text("col"));

    // window end
    if (options.given("to")) {
        const std::size_t keep = std::upper_bound(t.begin(), t.end(), options.number("to")) - t.begin();
        if (keep < 2)
            throw Failure("--to leaves fewer than two samples");
        t.resize(keep);
        y.resize(keep);
    }

    // Ripple faster than the settling (a ring kicking its well) is judged on its centred mean
    // over the given window, at the samples whose whole window lies in the data.
    if (options.given("mean")) {
        const double width = options.number("mean");
        if (!(width > 0))
            throw Failure("--mean must be positive");
        std::vector<double> area(t.size(), 0.0);
        for (std::size_t k = 1; k < t.size(); ++k)
            area[k] = area[k - 1] + 0.5 * (t[k] - t[k - 1]) * (y[k] + y[k - 1]);
        auto integral = [&](double at) {
            const std::size_t k = std::upper_bound(t.begin(), t.end(), at) - t.begin();
            if (k == 0)
                return 0.0;
            if (k == t.size())
                return area.back();
            const double value = value_at(t, y, at);
            return area[k - 1] + 0.5 * (at - t[k - 1]) * (y[k - 1] + value);
        };
        std::vector<double> mean_t, mean_y;
        for (std::size_t k = 0; k < t.size(); ++k)
            if (t[k] - 0.5 * width >= t.front() && t[k] + 0.5 * width <= t.back()) {
                mean_t.push_back(t[k]);
                mean_y.push_back((integral(t[k] + 0.5 * width) - integral(t[k] - 0.5 * width)) / width);
            }
        if (mean_t.size() < 2)
            throw Failure("--mean is wider than the data");
        t = mean_t;
        y = mean_y;
    }

    const double t0 = options.number("t0");
    const double tol = options.number("tol");
    const double final = options.number("final", y.back());
    if (!(tol > 0))
        throw Failure("--tol must be positive");
    if (t0 < t.front() || t0 >= t.back())
        throw Failure("--t0 lies outside the data");

    // last sample outside the band
    const std::size_t first = std::lower_bound(t.begin(), t.end(), t0) - t.begin();
    std::size_t outside = t.size();
    for (std::size_t k = t.size(); k-- > first;)
        if (std::fabs(y[k] - final) > tol) {
            outside = k;
            break;
        }

    // entry into the band
    double entered = t0;
    if (outside == t.size() - 1)
        throw Failure("not settled by the end of the data");
    if (outside != t.size()) {
        const double bound = final + (y[outside] > final ? tol : -tol);
        entered = t[outside] + (bound - y[outside]) / (y[outside + 1] - y[outside]) * (t[outside + 1] - t[outside]);
        entered = std::max(entered, t0);
    } else if (first > 0 && std::fabs(value_at(t, y, t0) - final) > tol) {
        // t0 falls between samples and outside the band, while every later sample is inside
        const double bound = final + (y[first - 1] > final ? tol : -tol);
        entered = t[first - 1] + (bound - y[first - 1]) / (y[first] - y[first - 1]) * (t[first] - t[first - 1]);
    }

    if (entered > t.back() - 0.05 * (t.back() - t0))
        throw Failure("not settled before the last 5% of the window");
    return {{"settle_ns", (entered - t0) * 1e9, false}};
}

// spur

Figures spur(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& t = table.time();
    const double level = options.number("level");
    const double fm = positive(options, "fm");
    double from, to;
    window(options, t, from, to);

    std::vector<double> edge = crossings(t, table.column(options.text("col")), level, false, from, to);
    if (edge.size() < 20)
        throw Failure(std::to_string(edge.size()) + " edges in the window, need at least 20");

    // trim to a whole number of fm periods
    const double periods = std::floor((edge.back() - edge.front()) * fm * (1 + 1e-12));
    if (periods < 2)
        throw Failure("window holds fewer than two periods of fm");
    const double rough = (edge.back() - edge.front()) / static_cast<double>(edge.size() - 1);
    const double span = periods / fm;
    while (edge.back() - edge.front() > span - rough / 2)
        edge.pop_back();
    if (edge.size() < 20)
        throw Failure("fewer than 20 edges in whole periods of fm");

    // We fit the ideal clock line and the fm tone together. A line fitted on its own takes up part
    // of the tone over a few periods (1.4 dB low at two periods); with both in one fit the tone
    // terms are the DFT of the deviation from that line.
    const std::size_t n = edge.size();
    const double middle = static_cast<double>(n - 1) / 2;
    std::vector<std::vector<long double>> normal(4, std::vector<long double>(4, 0));
    std::vector<long double> right(4, 0);
    for (std::size_t k = 0; k < n; ++k) {
        const double angle = 2 * pi * fm * (edge[k] - edge.front());
        const long double basis[4] = {1, (static_cast<double>(k) - middle) / middle, std::cos(angle), std::sin(angle)};
        const long double ps = (edge[k] - edge.front()) * 1e12;
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c)
                normal[r][c] += basis[r] * basis[c];
            right[r] += basis[r] * ps;
        }
    }
    const std::vector<long double> fit = solve(normal, right);

    const double period_ps = static_cast<double>(fit[1]) / middle;
    const double deviation_ps = std::hypot(static_cast<double>(fit[2]), static_cast<double>(fit[3]));
    const double amplitude = std::max(2 * pi * deviation_ps / period_ps, 1e-15);
    return {{"spur_dbc", 20 * std::log10(amplitude / 2), false},
            {"carrier_mhz", 1e6 / period_ps, false}};
}

// power

Figures power(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& t = table.time();
    const std::vector<double>& v = table.column(options.text("v"));
    const std::vector<double>& i = table.column(options.text("i"));
    double from, to;
    window(options, t, from, to);
    if (from < t.front() || to > t.back())
        throw Failure("power window lies outside the data");

    // trapezoids, with the window ends interpolated
    double previous_t = from;
    double previous_p = -value_at(t, v, from) * value_at(t, i, from);
    double energy = 0;
    for (std::size_t k = 0; k <= t.size(); ++k) {
        const bool end = k == t.size() || t[k] >= to;
        if (!end && t[k] <= from)
            continue;
        const double at = end ? to : t[k];
        const double p = end ? -value_at(t, v, to) * value_at(t, i, to) : -v[k] * i[k];
        energy += (at - previous_t) * (p + previous_p) / 2;
        previous_t = at;
        previous_p = p;
        if (end)
            break;
    }
    return {{"power_mw", energy / (to - from) * 1e3, false}};
}

// bands

Figures bands(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& band_column = table.column("band");
    const std::vector<double>& code_column = table.column("code");
    if (!table.has("vwell_v"))
        throw Failure(options.file() + ": no column 'vwell_v'");
    const std::vector<double>& freq = table.column("freq_mhz");
    const double low = options.number("low", 560);
    const double high = options.number("high", 720);
    if (!(high > low))
        throw Failure("--high must be above --low");

    std::map<long, std::map<double, double>> sweep;
    std::set<double> codes;
    for (std::size_t k = 0; k < table.rows(); ++k) {
        const double band = band_column[k];
        if (band != std::floor(band))
            throw Failure("band " + std::to_string(band) + " is not a whole number");
        if (!sweep[static_cast<long>(band)].emplace(code_column[k], freq[k]).second)
            throw Failure("band " + std::to_string(static_cast<long>(band)) + " has code " +
                          std::to_string(code_column[k]) + " twice");
        codes.insert(code_column[k]);
    }
    if (codes.size() < 3)
        throw Failure("need at least three distinct codes");
    if (sweep.size() < 2)
        throw Failure("need at least two bands");

    const std::vector<double> sorted(codes.begin(), codes.end());
    const double least = sorted.front(), middle = sorted[(sorted.size() - 1) / 2], largest = sorted.back();
    for (const auto& [band, points] : sweep)
        for (double code : {least, middle, largest})
            if (!points.count(code))
                throw Failure("band " + std::to_string(band) + " has no row at code " + std::to_string(code));

    // per-band rise with code
    long fails = 0;
    for (const auto& [band, points] : sweep) {
        double previous = -std::numeric_limits<double>::infinity();
        for (const auto& [code, f] : points) {
            if (!(f > previous)) {
                ++fails;
                break;
            }
            previous = f;
        }
    }

    // adjacent pairs
    // A pair whose middle-code step is zero or rising is counted as a fail and scores zero overlap,
    // because the band search cannot step across it.
    double overlap = std::numeric_limits<double>::infinity();
    bool paired = false;
    for (const auto& [band, points] : sweep) {
        const auto next = sweep.find(band + 1);
        if (next == sweep.end())
            continue;
        const std::map<double, double>& upper = next->second;
        const double step = points.at(middle) - upper.at(middle);
        if (!(step > 0))
            ++fails;

        auto reaches = [&](const std::map<double, double>& p) {
            double lo = p.begin()->second, hi = lo;
            for (const auto& entry : p) {
                lo = std::min(lo, entry.second);
                hi = std::max(hi, entry.second);
            }
            return hi >= low && lo <= high;
        };
        if (!reaches(points) || !reaches(upper))
            continue;
        const double span = std::min(points.at(largest) - points.at(least), upper.at(largest) - upper.at(least));
        overlap = std::min(overlap, step > 0 ? span / step : 0.0);
        paired = true;
    }
    if (!paired)
        throw Failure("no adjacent band pair reaches into " + std::to_string(low) + " to " + std::to_string(high) + " MHz");

    const auto [fmin, fmax] = std::minmax_element(freq.begin(), freq.end());
    return {{"dco_fmin_mhz", *fmin, false},
            {"dco_fmax_mhz", *fmax, false},
            {"dco_overlap", overlap, false},
            {"dco_monotonic_fails", static_cast<double>(fails), true}};
}

// tdc

namespace {

// One conversion's fine bits: the number of ones and whether they form a clean thermometer code
struct FineWord {
    int code = 0;
    bool bubble = false;
};

std::vector<FineWord> fine_words(const Table& table, int stages)
{
    std::vector<const std::vector<double>*> bits;
    for (int i = 0; i < stages; ++i)
        bits.push_back(&table.column("f" + std::to_string(i)));
    std::vector<FineWord> words(table.rows());
    for (std::size_t r = 0; r < table.rows(); ++r) {
        bool zero_seen = false;
        for (int i = 0; i < stages; ++i) {
            const double bit = (*bits[i])[r];
            if (bit != 0 && bit != 1)
                throw Failure("fine bit f" + std::to_string(i) + " is not 0 or 1 in row " + std::to_string(r + 1));
            if (bit == 1) {
                ++words[r].code;
                if (zero_seen)
                    words[r].bubble = true;
            } else {
                zero_seen = true;
            }
        }
    }
    return words;
}

// Least-squares line of code against delay over the words inside the chain: the step (the
// inverse slope) and the code at zero delay
struct Line {
    double step;
    double offset;
};

Line fit_line(const std::vector<double>& delay, const std::vector<FineWord>& words, const std::vector<bool>& use)
{
    long double count = 0, sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
    for (std::size_t r = 0; r < delay.size(); ++r) {
        if (!use[r])
            continue;
        ++count;
        sum_x += delay[r];
        sum_y += words[r].code;
        sum_xx += static_cast<long double>(delay[r]) * delay[r];
        sum_xy += static_cast<long double>(delay[r]) * words[r].code;
    }
    const long double spread = count * sum_xx - sum_x * sum_x;
    if (count < 2 || !(spread > 0))
        throw Failure("too few conversions inside the chain to fit a step");
    const long double slope = (count * sum_xy - sum_x * sum_y) / spread;
    if (!(slope > 0))
        throw Failure("fine does not rise with the start-to-stop delay");
    return {static_cast<double>(1 / slope), static_cast<double>((sum_y - slope * sum_x) / count)};
}

double fit_step(const std::vector<double>& delay, const std::vector<FineWord>& words, const std::vector<bool>& use)
{
    return fit_line(delay, words, use).step;
}

}  // namespace

Figures tdc(const Options& options)
{
    const Table table = Table::read(options.file());
    const double spacing = positive(options, "spacing-ps");
    const double cover = positive(options, "cover-ps");
    const int stages = static_cast<int>(whole_number(options, "stages", 2));
    const double cycle = 8 * spacing;
    const std::vector<double>& delay = table.column("delay_ps");
    const std::vector<double>& done = table.column("done");
    std::vector<const std::vector<double>*> previous;
    for (int k = 0; k < 8; ++k) {
        table.column("c" + std::to_string(k));
        previous.push_back(&table.column("pc" + std::to_string(k)));
    }
    const std::vector<FineWord> words = fine_words(table, stages);
    const std::size_t rows = table.rows();
    if (rows == 0)
        throw Failure("no conversions");

    auto centre = [cycle](double x) { return x - cycle * std::floor(x / cycle + 0.5); };

    // The stop is the phase after the octant of the conversion before, so a word is decoded with
    // the previous word's coarse bits. tau is the time from the reference to that phase's edge,
    // taken between a quarter period before and three quarters after.
    std::vector<int> stop(rows, -1);
    std::vector<double> tau(rows, 0);
    for (std::size_t r = 0; r < rows; ++r) {
        int found = 0;
        for (int j = 0; j < 8; ++j)
            if ((*previous[(j + 7) % 8])[r] > 0.5 && (*previous[j])[r] <= 0.5) {
                stop[r] = j;
                ++found;
            }
        if (found != 1) {
            stop[r] = -1;
            continue;
        }
        const double x = stop[r] * spacing - delay[r] + cycle / 4;
        tau[r] = x - cycle * std::floor(x / cycle) - cycle / 4;
    }

    // words dropped as the controller drops them: no done, or a code at either end of the chain
    std::vector<bool> kept(rows, false);
    long missed = 0, garbled = 0, bubbles = 0;
    for (std::size_t r = 0; r < rows; ++r) {
        if (done[r] <= 0.5 || words[r].code <= 0 || words[r].code >= stages)
            ++missed;
        else if (stop[r] < 0)
            ++garbled;
        else if (words[r].bubble)
            ++bubbles;
        else
            kept[r] = true;
    }
    const double step = fit_step(tau, words, kept);

    std::vector<double> theta(rows, 0);
    double offset = 0;
    std::size_t decoded = 0;
    for (std::size_t r = 0; r < rows; ++r)
        if (kept[r]) {
            theta[r] = stop[r] * spacing - words[r].code * step;
            offset += centre(theta[r] - delay[r]);
            ++decoded;
        }
    offset /= static_cast<double>(decoded);

    // A word is wrong when it decodes more than two steps from the reference delay, after the
    // mean offset is taken out: quantisation and the chain's nonlinearity stay within that.
    double worst = 0;
    long wrong = garbled;
    for (std::size_t r = 0; r < rows; ++r) {
        if (!kept[r])
            continue;
        const double error = std::fabs(centre(theta[r] - delay[r] - offset));
        worst = std::max(worst, error);
        if (error > 2 * step)
            ++wrong;
    }

    std::vector<std::size_t> order;
    for (std::size_t r = 0; r < rows; ++r)
        if (kept[r])
            order.push_back(r);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return delay[a] < delay[b]; });
    long backward = 0;
    for (std::size_t k = 1; k < order.size(); ++k) {
        const std::size_t a = order[k - 1], b = order[k];
        if (delay[b] > delay[a] && centre(theta[b] - theta[a]) < -step)
            ++backward;
    }

    int lowest = stages, highest = 0;
    for (std::size_t r = 0; r < rows; ++r)
        if (kept[r]) {
            lowest = std::min(lowest, words[r].code);
            highest = std::max(highest, words[r].code);
        }

    return {{"tdc_step_ps", step, false},
            {"tdc_cover", stages * step / cover, false},
            {"tdc_k", spacing / step, false},
            {"tdc_fine_min", static_cast<double>(lowest), true},
            {"tdc_fine_max", static_cast<double>(highest), true},
            {"tdc_wrong", static_cast<double>(wrong), true},
            {"tdc_bubbles", static_cast<double>(bubbles), true},
            {"tdc_monotonic_fails", static_cast<double>(backward), true},
            {"tdc_missed", static_cast<double>(missed), true},
            {"tdc_max_err_ps", worst, false},
            {"tdc_fails", static_cast<double>(wrong + bubbles + backward + missed), true}};
}

// vernier

Figures vernier(const Options& options)
{
    const Table table = Table::read(options.file());
    const double cover = positive(options, "cover-ps");
    const int stages = static_cast<int>(whole_number(options, "stages", 2));
    const std::vector<double>& delay = table.column("delay_ps");
    const std::vector<double>& done = table.column("done");
    const std::vector<FineWord> words = fine_words(table, stages);
    const std::size_t rows = table.rows();
    if (rows == 0)
        throw Failure("no conversions");

    // The step is fitted to the number of ones, bubbles included, so one bad arbiter leaves the
    // step and is counted on its own.
    long bubbles = 0, missing = 0;
    std::vector<bool> inside(rows, false);
    for (std::size_t r = 0; r < rows; ++r) {
        if (done[r] <= 0.5)
            continue;
        if (words[r].bubble)
            ++bubbles;
        inside[r] = words[r].code > 0 && words[r].code < stages;
    }
    for (std::size_t r = 0; r < rows; ++r)
        if (done[r] <= 0.5)
            ++missing;
    const Line line = fit_line(delay, words, inside);
    const double step = line.step;

    // every clean word with done, in delay order, must not fall
    std::vector<std::size_t> order;
    for (std::size_t r = 0; r < rows; ++r)
        if (done[r] > 0.5 && !words[r].bubble)
            order.push_back(r);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return delay[a] < delay[b]; });
    long falls = 0;
    for (std::size_t k = 1; k < order.size(); ++k)
        if (delay[order[k]] > delay[order[k - 1]] && words[order[k]].code < words[order[k - 1]].code)
            ++falls;

    int lowest = stages, highest = 0;
    for (std::size_t r = 0; r < rows; ++r)
        if (done[r] > 0.5) {
            lowest = std::min(lowest, words[r].code);
            highest = std::max(highest, words[r].code);
        }

    return {{"vernier_step_ps", step, false},
            {"vernier_cover", stages * step / cover, false},
            {"vernier_offset_steps", line.offset, false},
            {"vernier_code_min", static_cast<double>(lowest), true},
            {"vernier_code_max", static_cast<double>(highest), true},
            {"vernier_bubbles", static_cast<double>(bubbles), true},
            {"vernier_falls", static_cast<double>(falls), true},
            {"vernier_missing", static_cast<double>(missing), true},
            {"vernier_fails", static_cast<double>(bubbles + falls + missing), true}};
}

// monotonic

Figures monotonic(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& x = table.column(options.text("x"));
    const std::vector<double>& y = table.column(options.text("y"));
    const bool limited = options.given("max-jump");
    const double limit = options.number("max-jump", 0);
    if (table.rows() < 2)
        throw Failure("need at least two rows");

    std::vector<std::size_t> order(table.rows());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return x[a] < x[b]; });

    long fails = 0;
    double jump = 0;
    for (std::size_t k = 1; k < order.size(); ++k) {
        const std::size_t a = order[k - 1], b = order[k];
        const double dy = y[b] - y[a];
        jump = std::max(jump, std::fabs(dy));
        const bool falls = x[b] > x[a] && dy < 0;
        if (falls || (limited && std::fabs(dy) > limit))
            ++fails;
    }
    return {{"monotonic_fails", static_cast<double>(fails), true}, {"max_jump", jump, false}};
}

// worst of several figures, one per row: the largest with --max, the least with --min
Figures worst(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& values = table.column(options.text("col"));
    const bool largest = options.given("max");
    if (largest == options.given("min"))
        throw Failure("give exactly one of --max and --min");
    if (values.empty())
        throw Failure("no values");

    double pick = values.front();
    for (double value : values)
        pick = largest ? std::max(pick, value) : std::min(pick, value);
    return {{"worst", pick, false}};
}

// rising clock edges in each interval between rising gate edges
Figures count(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& t = table.time();
    const double level = options.number("level");
    double from, to;
    window(options, t, from, to);

    const std::vector<double> clock = crossings(t, table.column(options.text("clock")), level, false, from, to);
    const std::vector<double> gate = crossings(t, table.column(options.text("gate")), level, false, from, to);
    if (gate.size() < 2)
        throw Failure("fewer than two gate edges in the window");

    long least = 0, most = 0;
    for (std::size_t k = 1; k < gate.size(); ++k) {
        const long n = std::lower_bound(clock.begin(), clock.end(), gate[k]) -
                       std::lower_bound(clock.begin(), clock.end(), gate[k - 1]);
        least = k == 1 ? n : std::min(least, n);
        most = k == 1 ? n : std::max(most, n);
    }
    return {{"count_min", static_cast<double>(least), true},
            {"count_max", static_cast<double>(most), true},
            {"intervals", static_cast<double>(gate.size() - 1), true}};
}

// value of a bus of logic columns, most significant first, at one time
Figures word(const Options& options)
{
    const Table table = Table::read(options.file());
    const std::vector<double>& t = table.time();
    const double level = options.number("level");
    const double at = options.number("at");
    if (t.empty() || at < t.front() || at > t.back())
        throw Failure("--at lies outside the data");

    std::vector<std::string> names;
    std::string list = options.text("bits");
    for (std::size_t start = 0, comma; start <= list.size(); start = comma + 1) {
        comma = list.find(',', start);
        if (comma == std::string::npos)
            comma = list.size();
        if (comma == start)
            throw Failure("empty name in --bits");
        names.push_back(list.substr(start, comma - start));
    }
    if (names.size() > 30)
        throw Failure("more than 30 bits");

    // last sample at or before the time
    const std::size_t row = std::upper_bound(t.begin(), t.end(), at) - t.begin() - 1;
    long value = 0;
    for (const std::string& name : names)
        value = value * 2 + (table.column(name)[row] > level ? 1 : 0);
    return {{"word", static_cast<double>(value), true}};
}

}  // namespace meas
