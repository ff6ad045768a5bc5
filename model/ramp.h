// Temperature ramp after a cold calibration (band held, vctrl tracked).
#pragma once

#include "params.h"

namespace copwcl {

struct RampResult {
    int band = 0;
    double vctrl_min = 0, vctrl_max = 0;
    int lol_events = 0, band_changes = 0;
};

// Locks at cold's temperature, then ramps to hot's and back at rate_c_per_s with the tuning
// tables interpolated in temperature through the three files.
RampResult temperature_ramp(const Params& cold, const Params& typical, const Params& hot, double rate_c_per_s);

}  // namespace copwcl
