// DCO tuning, n-well settling and the ring's phase
#pragma once

#include "params.hpp"

#include <map>
#include <vector>

namespace codelock {

// f = a + b c + q c^2 over codes lo to hi
struct Piece {
    double lo, hi;
    double a, b, q;
    double mhz(double code) const { return a + code * (b + code * q); }
};

class Tuning {
public:
    Tuning(const Params& params, double scale);
    bool has_band(int band) const { return pieces_.count(band) != 0; }
    const std::vector<Piece>& pieces(int band) const;
    double mhz(int band, double code) const;
    double mhz_per_code(int band, double code) const;

private:
    std::map<int, std::vector<Piece>> pieces_;
};

// The well follows the DAC code as c(t) = target + (c0 - target) exp(-(t - t0) / tau).
struct Well {
    double tau_ps = 1;
    double t0 = 0;
    double c0 = 0;
    double target = 0;

    double code(double t) const;
    void retarget(double t, double code);
};

// Phase in cycles, p[k] rising where 8 phase crosses an integer k modulo 8.
class Ring {
public:
    Ring(const Tuning& tuning, double tau_ps);

    void start(double t, double phase);
    void stop(double t);
    bool running() const { return running_; }

    void set_band(double t, int band);
    void set_code(double t, double code);
    void settle_well(double t, double code);

    double now() const { return now_; }
    double phase() const { return phase_; }
    double mhz(double t) const;
    double well_code(double t) const { return well_.code(t); }

    // cycles from now to t, integrated over the well's settling
    double cycles_until(double t) const;
    void advance(double t);

    // Next crossing of a multiple of 1/8 cycle. Taking it moves the ring there and gives its
    // index, the phase in eighths.
    double next_crossing() const;
    long take_crossing();

private:
    const Tuning& tuning_;
    Well well_;
    int band_ = 0;
    bool running_ = false;
    double now_ = 0;
    double phase_ = 0;
    long next_index_ = 1;
    mutable double cached_crossing_ = -1;
};

double integrate_piece(const Piece& piece, const Well& well, double s1, double s2);

}  // namespace codelock
