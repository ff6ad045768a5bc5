#include "filter.h"

#include <algorithm>
#include <cmath>

namespace copwcl {

namespace {

// The charge-weighted mean of the two nodes ramps at current / (C1 + C2); their difference
// relaxes with tau = R C1 C2 / (C1 + C2) toward current R C1 / (C1 + C2).
struct Split {
    double mean, difference;
};

Split solve(const Filter& f, double dt, double current) {
    const double total = f.c1 + f.c2;
    const double tau = f.r * f.c1 * f.c2 / total;
    const double mean = (f.c1 * f.nz + f.c2 * f.vctrl) / total + current * dt / total;
    const double settled = current * f.r * f.c1 / total;
    const double difference = settled + (f.vctrl - f.nz - settled) * std::exp(-dt / tau);
    return {mean, difference};
}

}  // namespace

void Filter::advance(double dt, double current) {
    const double total = c1 + c2;
    const auto free_vctrl = [this, current, total](double t) {
        const Split s = solve(*this, t, current);
        return s.mean + c1 / total * s.difference;
    };
    const double end = free_vctrl(dt);
    const double rail = end > high ? high : end < low ? low : end;
    if (rail == end) {
        const Split s = solve(*this, dt, current);
        vctrl = s.mean + c1 / total * s.difference;
        nz = s.mean - c2 / total * s.difference;
        return;
    }

    // RAIL REACHED
    // The free response is a line plus one exponential, so it crosses the rail once inside dt.
    double before = 0, after = dt;
    const bool rising = rail == high;
    for (int k = 0; k < 60 && after - before > 1e-15; ++k) {
        const double middle = 0.5 * (before + after);
        ((free_vctrl(middle) > rail) == rising ? after : before) = middle;
    }
    const Split s = solve(*this, before, current);
    nz = s.mean - c2 / total * s.difference;
    nz = rail + (nz - rail) * std::exp(-(dt - before) / (r * c1));
    vctrl = rail;
}

double Filter::vctrl_at(double dt, double current) const {
    const Split s = solve(*this, dt, current);
    return std::clamp(s.mean + c1 / (c1 + c2) * s.difference, low, high);
}

void Filter::preset(double dt, double level, double tau) {
    const double decay = std::exp(-dt / tau);
    vctrl = level + (vctrl - level) * decay;
    nz = level + (nz - level) * decay;
}

}  // namespace copwcl
