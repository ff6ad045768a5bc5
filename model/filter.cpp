#include "filter.h"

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
    const Split s = solve(*this, dt, current);
    const double total = c1 + c2;
    vctrl = s.mean + c1 / total * s.difference;
    nz = s.mean - c2 / total * s.difference;
}

double Filter::vctrl_at(double dt, double current) const {
    const Split s = solve(*this, dt, current);
    return s.mean + c1 / (c1 + c2) * s.difference;
}

void Filter::preset(double dt, double level, double tau) {
    const double decay = std::exp(-dt / tau);
    vctrl = level + (vctrl - level) * decay;
    nz = level + (nz - level) * decay;
}

}  // namespace copwcl
