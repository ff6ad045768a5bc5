// Second-order loop filter: C2 from vctrl to ground, R in series with C1 from vctrl to ground.
#pragma once

#include <limits>

namespace copwcl {

struct Filter {
    double r = 0, c1 = 0, c2 = 0;
    double vctrl = 0;  // top of C2
    double nz = 0;     // node between R and C1
    double low = -std::numeric_limits<double>::infinity();  // where the pump stops vctrl
    double high = std::numeric_limits<double>::infinity();

    // Exact response to a constant current into vctrl over dt. Once vctrl reaches low or high it
    // stays there and C1 charges toward it through R.
    void advance(double dt, double current);

    // vctrl at dt into an interval of constant current, without moving the state.
    double vctrl_at(double dt, double current) const;

    // Both nodes pulled onto level with time constant tau (the preset switches).
    void preset(double dt, double level, double tau);
};

}  // namespace copwcl
