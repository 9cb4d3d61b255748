// The 40 MHz reference as a test shapes it
#pragma once

#include <map>
#include <vector>

namespace codelock {

enum class Level { low, high };

// Edges lie on a grid of the nominal period from the first rising edge. Edge k of the grid is
// moved by the sum of the steps taken at or before k, its own shift and the modulation. A
// stop, runts or a return changes the waveform from a time on. The numbering of the grid goes
// on through a stop, so a returned clock's edges keep counting from where the grid would be.
class Reference {
public:
    Reference(double period_ps, double first_rise_ps);

    double period_ps() const { return period_; }
    double first_rise_ps() const { return origin_; }

    // phase
    void step(long edge, double shift_ps);
    void shift(long edge, double shift_ps);
    void modulate(double amplitude_ps, double frequency_mhz);

    // loss and return
    void stop(double time_ps, Level level);
    void runts(double time_ps, double width_ps);
    void resume(double time_ps);

    // waveform
    struct Transition {
        double time_ps;
        Level level;
        long edge;  // grid index of a rising edge, -1 for a falling one or a stuck level
    };
    Transition next_transition(double after_ps) const;
    Level level_at(double time_ps) const;
    double nominal_rise_ps(long edge) const;

private:
    enum class Mode { clock, stuck_low, stuck_high, runts };
    struct Segment {
        double start_ps;
        Mode mode;
        double origin_ps;  // grid origin of the clock in this segment
        double width_ps;
    };

    double offset_ps(long edge) const;
    double rise_ps(const Segment& segment, long edge) const;
    const Segment& segment_at(double time_ps) const;
    void add(Segment segment);

    double period_;
    double origin_;
    std::map<long, double> steps_;
    std::map<long, double> shifts_;
    double modulation_ps_ = 0;
    double modulation_mhz_ = 0;
    std::vector<Segment> segments_;
};

}  // namespace codelock
