#include "loop.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace copwcl {

namespace {

constexpr int kJohnson[4] = {0b00, 0b01, 0b11, 0b10};
constexpr double kHostPeriod = 20e-9;
constexpr double kSubStep = 0.5e-9;

// three-point Gauss-Legendre on [0, 1]
constexpr double kNodes[3] = {0.1127016653792583, 0.5, 0.8872983346207417};
constexpr double kWeights[3] = {5.0 / 18.0, 8.0 / 18.0, 5.0 / 18.0};

}  // namespace

Loop::Loop(const Params& params, Controller& controller) : params_(params), controller_(controller) {
    filter_.r = params.filter_r_ohm;
    filter_.c1 = params.filter_c1_f;
    filter_.c2 = params.filter_c2_f;
    filter_.vctrl = filter_.nz = 0;
    // The pump held on into the filter reaches ground and vdda at every corner (checked by the
    // fit), so vctrl stops there in a loop that runs away.
    filter_.low = 0;
    filter_.high = params.vdd_v;
    out_ = controller_.eval(in_);
    ControllerOutputs idle;
    apply(idle);
}

// SCHEDULING

void Loop::schedule(double t, Kind kind, long gen, int value) {
    queue_.push(Event{t, order_++, kind, gen, value});
}

// Clock edges are kept by index, so an edge that falls exactly on another event is never skipped.
double Loop::next_ref_edge() const {
    return ref_running_ ? ref_origin_ + ref_index_ * 0.5 / params_.fref_hz : kNever;
}

double Loop::next_host_edge() const { return host_origin_ + host_index_ * 0.5 * kHostPeriod; }

// first edge after now of the kind that changes the present level
long Loop::edge_index(double origin, double half, bool level) const {
    long k = static_cast<long>(std::floor((now_ - origin) / half));
    if (k < 0) k = -1;
    while (origin + k * half <= now_ || (k % 2 == 0) == level) ++k;
    return k;
}

void Loop::run_until(double t_end) {
    while (true) {
        const double t_queue = queue_.empty() ? kNever : queue_.top().t;
        const double t_ref = next_ref_edge();
        const double t_host = next_host_edge();
        const double t_fixed = std::min({t_queue, t_ref, t_host});
        const double limit = std::min(t_fixed, t_end);
        const double i = current();
        const double t_osc = next_crossing(limit - now_, i);

        if (t_osc <= limit) {
            advance(t_osc, i);
            phase_ = target_;
            target_ += 8.0;
            oscillator_step();
        } else if (t_fixed <= t_end) {
            advance(t_fixed, i);
            if (t_queue == t_fixed) {
                const Event event = queue_.top();
                queue_.pop();
                handle(event);
            } else if (t_ref == t_fixed) {
                ++ref_index_;
                ref_edge(!in_.clk_ref);
            } else {
                ++host_index_;
                in_.clk_host = !in_.clk_host;
                evaluate();
            }
        } else {
            advance(t_end, i);
            return;
        }
        if (stop_when && stop_when()) return;
    }
}

// ANALOG STATE

// The preset's switches hold both filter nodes while cp_en is low, so the pump's leak is left
// out then.
double Loop::current() const {
    if (out_.lf_preset || !out_.bias_en) return 0.0;
    const double v = filter_.vctrl;
    double i = params_.pump_leak.at(v);
    if (up_on_) i += params_.pump_up.at(v);
    if (dn_on_) i -= params_.pump_dn.at(v);
    return i;
}

double Loop::frequency(double vctrl) const {
    if (stuck_hz_ > 0) return stuck_hz_;
    return params_.frequency(out_.band, vctrl) + offset_hz_;
}

// what the divider chain counts of the oscillator's frequency
double Loop::counted(double hz) const {
    return divider_limit_hz_ > 0 && hz > divider_limit_hz_ ? divider_counted_hz_ : hz;
}

// vctrl dt into the present interval: the preset's exponential, or the filter's exact step
double Loop::trajectory(double dt, double i) const {
    if (out_.lf_preset)
        return params_.vmid_v + (filter_.vctrl - params_.vmid_v) * std::exp(-dt / params_.preset_tau_s);
    return filter_.vctrl_at(dt, i);
}

// Oscillator cycles over dt: f(vctrl(t)) on vctrl's exact trajectory, by three-point
// Gauss-Legendre on sub-steps of at most 0.5 ns, far below the filter's R C1 C2 / (C1 + C2).
double Loop::phase_gain(double dt, double i) const {
    if (!osc_running_ || dt <= 0) return 0.0;
    if (stuck_hz_ > 0) return stuck_hz_ * dt;
    const int steps = std::max(1, static_cast<int>(std::ceil(dt / kSubStep)));
    const double h = dt / steps;
    double cycles = 0;
    for (int s = 0; s < steps; ++s)
        for (int n = 0; n < 3; ++n) cycles += kWeights[n] * counted(frequency(trajectory((s + kNodes[n]) * h, i)));
    return cycles * h;
}

double Loop::next_crossing(double horizon, double i) const {
    if (!osc_running_ || horizon < 0) return kNever;
    // a crossing overshot by rounding at the end of the last interval is taken at once
    const double remaining = target_ - phase_;
    if (remaining <= 0) return now_;
    if (std::isfinite(horizon) && phase_gain(horizon, i) < remaining) return kNever;

    double dt = remaining / counted(frequency(filter_.vctrl));
    for (int k = 0; k < 40; ++k) {
        const double error = phase_gain(dt, i) - remaining;
        dt -= error / counted(frequency(trajectory(dt, i)));
        if (std::fabs(error) < 1e-10) break;
    }
    return now_ + std::max(dt, 0.0);
}

void Loop::advance(double t, double i) {
    const double dt = t - now_;
    if (dt <= 0) return;
    phase_ += phase_gain(dt, i);
    if (out_.lf_preset)
        filter_.preset(dt, params_.vmid_v, params_.preset_tau_s);
    else
        filter_.advance(dt, i);
    now_ = t;
}

// EVENTS

void Loop::handle(const Event& event) {
    switch (event.kind) {
    case Kind::QStep:
        if (event.gen != div_gen_) return;
        in_.q = event.value;
        evaluate();
        return;
    case Kind::DivLevel:
        if (event.gen != div_gen_) return;
        in_.div = event.value != 0;
        if (in_.div) div_edge();
        evaluate();
        return;
    case Kind::UpRise:
    case Kind::DnRise:
        if (event.gen == pfd_gen_) pump_rise(event.kind == Kind::UpRise);
        return;
    case Kind::PfdReset:
        if (event.gen != pfd_gen_) return;
        up_ff_ = dn_ff_ = up_on_ = dn_on_ = false;
        open_ = -1;
        return;
    case Kind::WideUp:
    case Kind::WideDn: {
        const bool sample = wide_sample(event.value, event.kind == Kind::WideUp);
        (event.kind == Kind::WideUp ? wide_up_ : wide_dn_) = sample;
        if (in_.wide != (wide_up_ || wide_dn_)) {
            in_.wide = wide_up_ || wide_dn_;
            evaluate();
        }
        return;
    }
    case Kind::VddrValid:
        if (event.gen == vddr_gen_) vddr_ok_ = true;
        return;
    case Kind::OscRunning:
        if (event.gen == osc_gen_) {
            osc_running_ = true;
            phase_ = 0;
            target_ = 8.0;
        }
        return;
    case Kind::PwSettled:
        if (event.gen == pw_gen_) pw_settled_ = true;
        return;
    }
}

// The prescaler's tap rises every 8 oscillator cycles; div4 steps on it when vddr is up
// and its reset is released.
void Loop::oscillator_step() {
    if (!vddr_ok_ || !out_.div_rst_n) return;
    const int before = kJohnson[johnson_];
    johnson_ = (johnson_ + 1) % 4;
    const int after = kJohnson[johnson_];
    schedule(now_ + params_.q_delay_s, Kind::QStep, div_gen_, after);
    if ((before ^ after) & 0b10) schedule(now_ + params_.div_delay_s, Kind::DivLevel, div_gen_, after >> 1);
}

void Loop::reset_divider() {
    johnson_ = 0;
    ++div_gen_;
    in_.q = 0;
    in_.div = false;
}

// DETECTOR

int Loop::open_pulse() {
    if (open_ < 0) {
        pulses_.push_back(Pulse{});
        open_ = pulse_base_ + static_cast<int>(pulses_.size()) - 1;
        while (pulses_.size() > 64) {
            pulses_.pop_front();
            ++pulse_base_;
        }
    }
    return open_;
}

void Loop::ref_edge(bool rising) {
    in_.clk_ref = rising;
    if (rising) {
        if (en_ref_ && !up_ff_) {
            up_ff_ = true;
            pulses_[open_pulse() - pulse_base_].up_set = now_;
            schedule(now_ + params_.pfd_ref_delay_s, Kind::UpRise, pfd_gen_);
        }
        schedule(now_ + params_.wide_ref_delay_s, Kind::WideUp, 0, up_ff_ ? open_ : -1);
        if (on_ref_rise) on_ref_rise(now_);
    } else {
        // the detector's enable is released on the reference's falling edge only
        if (out_.cp_en) en_ref_ = true;
        if (stop_after_fall_) {
            ref_running_ = false;
            stop_after_fall_ = false;
        }
        if (misread_q && misread_q()) {
            const int held = in_.q;
            int index = 0;
            while (kJohnson[index] != held) ++index;
            in_.q = kJohnson[(index + 3) % 4];
            evaluate();
            in_.q = held;
        }
    }
    evaluate();
}

void Loop::div_edge() {
    if (en_ref_ && !dn_ff_) {
        dn_ff_ = true;
        pulses_[open_pulse() - pulse_base_].dn_set = now_;
        schedule(now_ + params_.pfd_div_delay_s, Kind::DnRise, pfd_gen_);
    }
    schedule(now_ + params_.wide_div_delay_s, Kind::WideDn, 0, dn_ff_ ? open_ : -1);
    if (on_div_rise) on_div_rise(now_);
}

void Loop::pump_rise(bool up) {
    (up ? up_on_ : dn_on_) = true;
    if (up_on_ && dn_on_) schedule(now_ + params_.pfd_lock_pulse_s, Kind::PfdReset, pfd_gen_);
}

void Loop::kill_detector() {
    up_ff_ = dn_ff_ = up_on_ = dn_on_ = false;
    ++pfd_gen_;
    if (open_ >= 0) pulses_[open_ - pulse_base_].killed = true;
    open_ = -1;
}

// The flag stands for the pulse still being high at the sampling instant: the model raises it
// when the other input's edge came at least wide_lag_s (div behind) or wide_lead_s (div ahead)
// after this one, or has not come yet. The up side is sampled wide_ref_delay_s after ref and the
// dn side wide_div_delay_s after div, and each sampler holds its result until its next edge.
bool Loop::wide_sample(int id, bool up_side) const {
    if (id < pulse_base_) return false;
    const Pulse& pulse = pulses_[id - pulse_base_];
    if (pulse.killed) return false;
    if (up_side) return pulse.dn_set == kNever || pulse.dn_set - pulse.up_set >= params_.wide_lag_s;
    return pulse.up_set == kNever || pulse.up_set - pulse.dn_set >= params_.wide_lead_s;
}

// CONTROLLER

void Loop::evaluate() {
    for (int pass = 0; pass < 8; ++pass) {
        const ControllerOutputs before = out_;
        const ControllerInputs inputs = in_;
        out_ = controller_.eval(in_);
        apply(before);
        if (on_outputs) on_outputs(now_, before, out_);
        if (inputs.q == in_.q && inputs.div == in_.div) return;
    }
    throw std::runtime_error("controller and divider reset do not settle");
}

void Loop::apply(const ControllerOutputs& before) {
    const bool osc_on = out_.bias_en && out_.vco_en;
    const bool osc_was = before.bias_en && before.vco_en;
    if (osc_on && !osc_was) schedule(now_ + params_.osc_startup_s, Kind::OscRunning, ++osc_gen_);
    if (!osc_on && osc_was) {
        osc_running_ = false;
        ++osc_gen_;
    }

    if (out_.creg_en && !before.creg_en) schedule(now_ + params_.creg_startup_s, Kind::VddrValid, ++vddr_gen_);
    if (!out_.creg_en && before.creg_en) {
        vddr_ok_ = false;
        ++vddr_gen_;
        reset_divider();
    }
    if (!out_.div_rst_n && before.div_rst_n) reset_divider();

    if (!out_.cp_en && before.cp_en) {
        en_ref_ = false;
        kill_detector();
    }

    if (out_.pw_en && !before.pw_en) schedule(now_ + params_.pw_settle_s, Kind::PwSettled, ++pw_gen_);
    if (!out_.pw_en && before.pw_en) {
        pw_settled_ = false;
        ++pw_gen_;
    }
}

// SCENARIO HOOKS

void Loop::set_reset(bool rst_n) {
    in_.rst_n = rst_n;
    evaluate();
}

void Loop::stop_reference() {
    if (in_.clk_ref)
        stop_after_fall_ = true;
    else
        ref_running_ = false;
}

void Loop::restore_reference() {
    stop_after_fall_ = false;
    ref_running_ = true;
    ref_index_ = edge_index(ref_origin_, 0.5 / params_.fref_hz, in_.clk_ref);
}

void Loop::step_reference(double seconds) {
    ref_origin_ += seconds;
    ref_index_ = edge_index(ref_origin_, 0.5 / params_.fref_hz, in_.clk_ref);
}

void Loop::set_reference(double first_rise_s) {
    ref_origin_ = first_rise_s;
    ref_running_ = true;
    ref_index_ = edge_index(ref_origin_, 0.5 / params_.fref_hz, in_.clk_ref);
}

void Loop::set_host_bus(bool sel, bool we, int addr, int wdata) {
    in_.sel = sel;
    in_.we = we;
    in_.addr = addr;
    in_.wdata = wdata;
    evaluate();
}

void Loop::wait_host_edges(int rising_edges) {
    const long next_rise = (host_index_ + 1) / 2;
    run_until(host_origin_ + (next_rise + rising_edges - 1) * kHostPeriod + 0.25 * kHostPeriod);
}

void Loop::start_running(double vctrl, double nz, double cycles_to_div_edge) {
    if (!(cycles_to_div_edge > 0 && cycles_to_div_edge <= 32))
        throw std::invalid_argument("the divider edge must come within 32 cycles");
    filter_.vctrl = vctrl;
    filter_.nz = nz;
    osc_running_ = vddr_ok_ = true;
    en_ref_ = out_.cp_en;
    phase_ = 32.0 - cycles_to_div_edge;
    target_ = 8.0 * (std::floor(phase_ / 8.0) + 1.0);
    johnson_ = (static_cast<int>(std::floor(phase_ / 8.0)) + 2) % 4;
    in_.q = kJohnson[johnson_];
    in_.div = (in_.q & 0b10) != 0;
    ++osc_gen_;
    ++vddr_gen_;
}

}  // namespace copwcl
