#include "runs.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace copwcl {

// The detector samples once a reference period: half a period on average, plus the lock pulse
// during which both pump branches are on, act as a pure delay in the loop.
LoopGains gains_at(const Params& params, int band, double vctrl) {
    LoopGains loop;
    loop.icp_a = 0.5 * (params.pump_up.at(vctrl) + params.pump_dn.at(vctrl));
    loop.kvco_hz_per_v = params.kvco(band, vctrl);
    loop.ratio = params.ratio;
    loop.r_ohm = params.filter_r_ohm;
    loop.c1_f = params.filter_c1_f;
    loop.c2_f = params.filter_c2_f;
    loop.fref_hz = params.fref_hz;
    loop.delay_s = 0.5 / params.fref_hz + params.pfd_lock_pulse_s;
    return loop;
}

ColdStart cold_start(Loop& loop, double limit_s, std::FILE* trace) {
    ColdStart result;
    loop.run_until(kResetRelease);
    loop.set_reset(true);

    if (trace) {
        std::fprintf(trace, "# time_us vctrl_v nz_v band cp_en lf_preset locked lol settled cal_fail corrector_settled\n");
        loop.on_ref_rise = [&loop, trace](double t) {
            const auto& out = loop.outputs();
            std::fprintf(trace, "%.6f %.6f %.6f %d %d %d %d %d %d %d %d\n", (t - kResetRelease) * 1e6, loop.vctrl(),
                         loop.nz(), out.band, out.cp_en, out.lf_preset, out.locked, out.lol, out.settled,
                         out.cal_fail, loop.corrector_settled());
        };
    }
    double locked_at = -1;
    const auto outer = loop.on_outputs;
    loop.on_outputs = [&locked_at, outer](double t, const ControllerOutputs& before, const ControllerOutputs& after) {
        if (outer) outer(t, before, after);
        if (after.locked && !before.locked) locked_at = t;
        if (!after.locked) locked_at = -1;
    };
    loop.stop_when = [&loop]() {
        const auto& out = loop.outputs();
        return out.locked && out.settled && loop.corrector_settled();
    };
    loop.run_until(kResetRelease + limit_s);
    loop.stop_when = nullptr;
    loop.on_outputs = outer;
    if (!(loop.outputs().locked && loop.outputs().settled && loop.corrector_settled())) {
        loop.on_ref_rise = nullptr;
        return result;
    }

    result.done = true;
    result.seconds = loop.now() - kResetRelease;
    result.locked_s = locked_at - kResetRelease;
    result.band = loop.outputs().band;

    double sum = 0;
    int edges = 0;
    auto traced = loop.on_ref_rise;
    loop.on_ref_rise = [&](double t) {
        if (traced) traced(t);
        sum += loop.vctrl();
        ++edges;
    };
    loop.run_until(loop.now() + 64 / loop.params().fref_hz);
    loop.on_ref_rise = nullptr;
    result.vctrl = sum / std::max(edges, 1);
    return result;
}

std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& div, double period) {
    if (ref.empty() || div.empty()) throw std::runtime_error("no edges");
    std::vector<double> errors;
    for (double edge : ref) {
        const auto after = std::lower_bound(div.begin(), div.end(), edge);
        double best = kNever;
        if (after != div.end()) best = *after - edge;
        if (after != div.begin() && std::fabs(*(after - 1) - edge) < std::fabs(best)) best = *(after - 1) - edge;
        if (std::fabs(best) > 0.5 * period) throw std::runtime_error("no divider edge within half a period");
        errors.push_back(best);
    }
    return errors;
}

StepRecord step_response(const Params& params, int band, double vctrl, double nz, double error_s, int cycles) {
    const double period = 1.0 / params.fref_hz;
    if (!(std::fabs(error_s) < 0.5 * period)) throw std::invalid_argument("the error must lie within half a period");
    if (cycles < 1) throw std::invalid_argument("at least one cycle");

    // The first compared reference edge comes 1 ns after the oscillator crossing or the start,
    // whichever is later; the detector is already enabled.
    const double first_ref = params.div_delay_s + 1e-9 + std::max(0.0, -error_s);
    const double wanted_div = first_ref + error_s;
    double cycles_ahead = (wanted_div - params.div_delay_s) * params.frequency(band, vctrl);

    // The up or down pulse can start before the oscillator crossing that makes the first
    // divider edge: place that edge by secant steps on the oscillator's starting phase.
    FixedController hold(band);
    bool placed = false;
    for (int attempt = 0; attempt < 20 && !placed; ++attempt) {
        Loop loop(params, hold);
        loop.set_reference(first_ref);
        loop.start_running(vctrl, nz, cycles_ahead);
        double first_div = kNever;
        loop.on_div_rise = [&first_div](double t) { first_div = std::min(first_div, t); };
        loop.stop_when = [&first_div]() { return first_div < kNever; };
        loop.run_until(first_ref + period);
        if (first_div == kNever) throw std::runtime_error("no divider edge in the first period");
        // a late edge needs more cycles ahead of it
        const double miss = first_div - wanted_div;
        if (std::fabs(miss) < 1e-15) {
            placed = true;
            break;
        }
        cycles_ahead -= miss * loop.oscillator_hz();
    }
    if (!placed) throw std::runtime_error("the first divider edge could not be placed within 1 fs");

    Loop loop(params, hold);
    loop.set_reference(first_ref);
    loop.start_running(vctrl, nz, cycles_ahead);
    std::vector<double> ref, div;
    StepRecord record;
    loop.on_ref_rise = [&](double t) {
        if (static_cast<int>(ref.size()) < cycles) {
            ref.push_back(t);
            record.vctrl.push_back(loop.vctrl());
            record.nz.push_back(loop.nz());
        }
    };
    loop.on_div_rise = [&div](double t) { div.push_back(t); };
    loop.run_until(first_ref + cycles * period);
    record.error_s = phase_errors(ref, div, period);
    return record;
}

}  // namespace copwcl
