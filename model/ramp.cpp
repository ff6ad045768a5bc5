#include "ramp.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "controller.h"
#include "loop.h"
#include "runs.h"

namespace copwcl {

namespace {

std::array<Table, kBands> tuning_at(const Params& cold, const Params& typical, const Params& hot, double temp_c) {
    if (temp_c <= typical.temp_c)
        return blend_tuning(cold, typical, (temp_c - cold.temp_c) / (typical.temp_c - cold.temp_c)).tune;
    return blend_tuning(typical, hot, (temp_c - typical.temp_c) / (hot.temp_c - typical.temp_c)).tune;
}

}  // namespace

RampResult temperature_ramp(const Params& cold, const Params& typical, const Params& hot, double rate_c_per_s) {
    if (!(cold.temp_c < typical.temp_c && typical.temp_c < hot.temp_c))
        throw std::invalid_argument("the three files must be in rising temperature");
    if (rate_c_per_s <= 0) throw std::invalid_argument("the ramp rate must be positive");

    VerilatedController controller;
    Loop loop(cold, controller);
    const ColdStart start = cold_start(loop, 100e-6, nullptr);
    if (!start.done) throw std::runtime_error("no lock at the cold end");

    RampResult result;
    result.band = loop.outputs().band;
    result.vctrl_min = result.vctrl_max = loop.vctrl();
    loop.on_outputs = [&result](double, const ControllerOutputs& before, const ControllerOutputs& after) {
        if (after.lol && !before.lol) ++result.lol_events;
        if (after.band != before.band) ++result.band_changes;
    };

    // one tuning update a reference period: 8 mC at 1 C/us
    const double span = hot.temp_c - cold.temp_c;
    const double ramp_s = span / rate_c_per_s;
    const double period = 1.0 / cold.fref_hz;
    const double origin = loop.now();
    for (double t = 0; t < 2 * ramp_s; t += period) {
        const double temp = cold.temp_c + rate_c_per_s * (t < ramp_s ? t : 2 * ramp_s - t);
        loop.set_tuning(tuning_at(cold, typical, hot, temp));
        loop.run_until(origin + t + period);
        result.vctrl_min = std::min(result.vctrl_min, loop.vctrl());
        result.vctrl_max = std::max(result.vctrl_max, loop.vctrl());
    }
    return result;
}

}  // namespace copwcl
