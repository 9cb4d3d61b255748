#include "ring.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace codelock {

namespace {

constexpr double forever = std::numeric_limits<double>::infinity();
constexpr double cycles_per_mhz_ps = 1e-6;

// quadratic through three points, in Newton's form expanded
Piece through(const BandPoint& p0, const BandPoint& p1, const BandPoint& p2)
{
    const double d01 = (p1.mhz - p0.mhz) / (p1.code - p0.code);
    const double d12 = (p2.mhz - p1.mhz) / (p2.code - p1.code);
    const double q = (d12 - d01) / (p2.code - p0.code);
    const double b = d01 - q * (p0.code + p1.code);
    const double a = p0.mhz - p0.code * (b + q * p0.code);
    return {-forever, forever, a, b, q};
}

Piece through(const BandPoint& p0, const BandPoint& p1)
{
    const double b = (p1.mhz - p0.mhz) / (p1.code - p0.code);
    return {-forever, forever, p0.mhz - b * p0.code, b, 0};
}

}  // namespace

Tuning::Tuning(const Params& params, double scale)
{
    for (const auto& [band, given] : params.bands) {
        std::vector<BandPoint> points = given;
        for (BandPoint& point : points)
            point.mhz *= scale;

        // one piece between neighbouring codes, each through three neighbouring points
        std::vector<Piece> pieces;
        const std::size_t n = points.size();
        if (n == 2) {
            pieces.push_back(through(points[0], points[1]));
        } else {
            for (std::size_t i = 0; i + 1 < n; ++i) {
                const std::size_t first = std::min(i, n - 3);
                Piece piece = through(points[first], points[first + 1], points[first + 2]);
                piece.lo = i == 0 ? -forever : points[i].code;
                piece.hi = i + 2 == n ? forever : points[i + 1].code;
                pieces.push_back(piece);
            }
        }
        pieces_[band] = pieces;
    }
}

const std::vector<Piece>& Tuning::pieces(int band) const
{
    const auto it = pieces_.find(band);
    if (it == pieces_.end())
        throw std::runtime_error("band " + std::to_string(band) + " is not in the parameter file");
    return it->second;
}

static const Piece& piece_at(const std::vector<Piece>& pieces, double code)
{
    for (const Piece& piece : pieces)
        if (code <= piece.hi)
            return piece;
    return pieces.back();
}

double Tuning::mhz(int band, double code) const { return piece_at(pieces(band), code).mhz(code); }

double Tuning::mhz_per_code(int band, double code) const
{
    const Piece& piece = piece_at(pieces(band), code);
    return piece.b + 2 * piece.q * code;
}

// well
double Well::code(double t) const { return target + (c0 - target) * std::exp(-(t - t0) / tau_ps); }

void Well::retarget(double t, double code)
{
    c0 = this->code(t);
    t0 = t;
    target = code;
}

// Integral of f(c(s)) ds from s1 to s2, s from t0, in MHz ps:
//   int c ds   = target L + delta tau (e1 - e2)
//   int c^2 ds = target^2 L + 2 target delta tau (e1 - e2) + delta^2 tau / 2 (e1^2 - e2^2)
double integrate_piece(const Piece& piece, const Well& well, double s1, double s2)
{
    const double tau = well.tau_ps;
    const double length = s2 - s1;
    const double delta = well.c0 - well.target;
    const double e1 = std::exp(-s1 / tau);
    const double fall = -e1 * std::expm1(-length / tau);
    const double fall_squared = -e1 * e1 * std::expm1(-2 * length / tau);

    const double linear = well.target * length + delta * tau * fall;
    const double square = well.target * well.target * length + 2 * well.target * delta * tau * fall
                          + delta * delta * tau / 2 * fall_squared;
    return piece.a * length + piece.b * linear + piece.q * square;
}

// ring
Ring::Ring(const Tuning& tuning, double tau_ps) : tuning_(tuning) { well_.tau_ps = tau_ps; }

void Ring::start(double t, double phase)
{
    now_ = t;
    phase_ = phase;
    next_index_ = static_cast<long>(std::floor(8 * phase)) + 1;
    running_ = true;
    cached_crossing_ = -1;
}

void Ring::stop(double t)
{
    advance(t);
    running_ = false;
    cached_crossing_ = -1;
}

void Ring::set_band(double t, int band)
{
    tuning_.pieces(band);
    advance(t);
    band_ = band;
    cached_crossing_ = -1;
}

void Ring::set_code(double t, double code)
{
    advance(t);
    well_.retarget(t, code);
    cached_crossing_ = -1;
}

void Ring::settle_well(double t, double code)
{
    advance(t);
    well_ = Well{well_.tau_ps, t, code, code};
    cached_crossing_ = -1;
}

double Ring::mhz(double t) const { return tuning_.mhz(band_, well_.code(t)); }

double Ring::cycles_until(double t) const
{
    if (!running_ || t <= now_)
        return 0;

    // split where the settling well passes from one piece of the curve to the next
    const std::vector<Piece>& pieces = tuning_.pieces(band_);
    const double c1 = well_.code(now_), c2 = well_.code(t);
    std::vector<double> times = {now_ - well_.t0};
    for (std::size_t i = 0; i + 1 < pieces.size(); ++i) {
        const double edge = pieces[i].hi;
        if ((edge - c1) * (edge - c2) < 0)
            times.push_back(-well_.tau_ps * std::log((edge - well_.target) / (well_.c0 - well_.target)));
    }
    times.push_back(t - well_.t0);
    std::sort(times.begin() + 1, times.end() - 1);

    double sum = 0;
    for (std::size_t i = 0; i + 1 < times.size(); ++i) {
        const double middle = well_.code(well_.t0 + (times[i] + times[i + 1]) / 2);
        sum += integrate_piece(piece_at(pieces, middle), well_, times[i], times[i + 1]);
    }
    return sum * cycles_per_mhz_ps;
}

void Ring::advance(double t)
{
    if (t <= now_)
        return;
    phase_ += cycles_until(t);
    now_ = t;
}

double Ring::next_crossing() const
{
    if (!running_)
        return forever;
    if (cached_crossing_ >= 0)
        return cached_crossing_;

    // Newton on the exact integral
    const double wanted = next_index_ / 8.0 - phase_;
    double t = now_ + wanted / (mhz(now_) * cycles_per_mhz_ps);
    for (int i = 0; i < 50; ++i) {
        const double miss = cycles_until(t) - wanted;
        t -= miss / (mhz(t) * cycles_per_mhz_ps);
        if (t < now_)
            t = now_;
        if (std::abs(miss) < 1e-12)
            break;
    }
    cached_crossing_ = t;
    return t;
}

long Ring::take_crossing()
{
    const double t = next_crossing();
    now_ = t;
    phase_ = next_index_ / 8.0;
    cached_crossing_ = -1;
    return next_index_++;
}

}  // namespace codelock
