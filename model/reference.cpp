#include "reference.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace codelock {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double forever = std::numeric_limits<double>::infinity();

}  // namespace

Reference::Reference(double period_ps, double first_rise_ps)
    : period_(period_ps), origin_(first_rise_ps)
{
    if (!(period_ps > 0))
        throw std::invalid_argument("reference period must be positive");
    segments_.push_back({-forever, Mode::stuck_low, 0, 0});
    segments_.push_back({origin_, Mode::clock, origin_, period_ / 2});
}

void Reference::step(long edge, double shift_ps) { steps_[edge] += shift_ps; }

void Reference::shift(long edge, double shift_ps) { shifts_[edge] += shift_ps; }

void Reference::modulate(double amplitude_ps, double frequency_mhz)
{
    modulation_ps_ = amplitude_ps;
    modulation_mhz_ = frequency_mhz;
}

void Reference::stop(double time_ps, Level level)
{
    add({time_ps, level == Level::high ? Mode::stuck_high : Mode::stuck_low, 0, 0});
}

void Reference::runts(double time_ps, double width_ps)
{
    // runts stay on the grid of the clock they replace
    add({time_ps, Mode::runts, segment_at(time_ps).origin_ps, width_ps});
}

void Reference::resume(double time_ps)
{
    // The grid index goes on from where the old grid would be, with edge k0 at time_ps.
    const long k0 = static_cast<long>(std::ceil((time_ps - origin_) / period_ - 1e-9));
    add({time_ps, Mode::clock, time_ps - k0 * period_, period_ / 2});
}

void Reference::add(Segment segment)
{
    // A later change replaces any that start after it.
    while (segments_.size() > 2 && segments_.back().start_ps >= segment.start_ps)
        segments_.pop_back();
    segments_.push_back(segment);
}

double Reference::nominal_rise_ps(long edge) const { return origin_ + edge * period_; }

double Reference::offset_ps(long edge) const
{
    double offset = 0;
    for (auto it = steps_.begin(); it != steps_.end() && it->first <= edge; ++it)
        offset += it->second;
    const auto own = shifts_.find(edge);
    if (own != shifts_.end())
        offset += own->second;
    if (modulation_ps_ != 0)
        offset += modulation_ps_ * std::sin(2 * pi * modulation_mhz_ * 1e-6 * nominal_rise_ps(edge));
    return offset;
}

double Reference::rise_ps(const Segment& segment, long edge) const
{
    return segment.origin_ps + edge * period_ + offset_ps(edge);
}

const Reference::Segment& Reference::segment_at(double time_ps) const
{
    for (auto it = segments_.rbegin(); it != segments_.rend(); ++it)
        if (it->start_ps <= time_ps)
            return *it;
    return segments_.front();
}

Level Reference::level_at(double time_ps) const
{
    const Segment& segment = segment_at(time_ps);
    switch (segment.mode) {
    case Mode::stuck_low:
        return Level::low;
    case Mode::stuck_high:
        return Level::high;
    default:
        break;
    }
    const long k = static_cast<long>(std::floor((time_ps - segment.origin_ps) / period_));
    for (long j = k - 1; j <= k + 1; ++j) {
        const double rise = rise_ps(segment, j);
        if (rise >= segment.start_ps && rise <= time_ps && time_ps < rise + segment.width_ps)
            return Level::high;
    }
    return Level::low;
}

Reference::Transition Reference::next_transition(double after_ps) const
{
    double t = after_ps;
    for (int guard = 0; guard < 1000; ++guard) {
        const Segment& segment = segment_at(t);
        double end = forever;
        for (const Segment& other : segments_)
            if (other.start_ps > t) {
                end = other.start_ps;
                break;
            }

        // edges inside the segment
        if (segment.mode == Mode::clock || segment.mode == Mode::runts) {
            const long k = static_cast<long>(std::floor((t - segment.origin_ps) / period_));
            Transition best{forever, Level::low, -1};
            for (long j = k - 1; j <= k + 2; ++j) {
                const double rise = rise_ps(segment, j);
                if (rise < segment.start_ps)
                    continue;
                const double fall = rise + segment.width_ps;
                if (rise > t && rise < end && rise < best.time_ps)
                    best = {rise, Level::high, j};
                if (fall > t && fall < end && fall < best.time_ps && rise <= fall)
                    best = {fall, Level::low, -1};
            }
            if (best.time_ps < end)
                return best;
        }
        if (end == forever)
            return {forever, level_at(t), -1};

        // a change of mode ends a pulse in progress
        const Level before = level_at(std::nextafter(end, -forever));
        const Level after = level_at(end);
        if (before != after) {
            long edge = -1;
            const Segment& next = segment_at(end);
            if (after == Level::high && next.mode != Mode::stuck_high)
                edge = static_cast<long>(std::lround((end - next.origin_ps) / period_));
            return {end, after, edge};
        }
        t = end;
    }
    throw std::logic_error("reference: no transition found");
}

}  // namespace codelock
