// Event-driven model of the loop around the controller: reference, oscillator, dividers,
// detector, pump, filter and the enables' start-up times.
#pragma once

#include <deque>
#include <functional>
#include <limits>
#include <queue>
#include <vector>

#include "filter.h"
#include "params.h"

namespace copwcl {

constexpr double kNever = std::numeric_limits<double>::infinity();

struct ControllerInputs {
    bool rst_n = false, clk_ref = false, div = false, wide = false, clk_host = false;
    int q = 0;
    bool sel = false, we = false;
    int addr = 0, wdata = 0;
};

struct ControllerOutputs {
    int band = 0, rdata = 0;
    bool bias_en = false, vco_en = false, creg_en = false, cp_en = false, lf_preset = false;
    bool div_rst_n = false, pw_en = false;
    bool locked = false, lol = false, settled = false, cal_fail = false;
};

class Controller {
  public:
    virtual ~Controller() = default;
    virtual ControllerOutputs eval(const ControllerInputs& in) = 0;
};

// Holds the plant on: the given band, pump enabled, no preset, dividers running.
class FixedController : public Controller {
  public:
    explicit FixedController(int band) {
        out_.band = band;
        out_.bias_en = out_.vco_en = out_.creg_en = out_.cp_en = out_.div_rst_n = true;
    }
    ControllerOutputs eval(const ControllerInputs&) override { return out_; }

  private:
    ControllerOutputs out_;
};

class Loop {
  public:
    Loop(const Params& params, Controller& controller);

    // STATE FOR THE STEP MODE
    // Starts with the oscillator and dividers running, the detector enabled and the
    // divider's next rising edge completing at phase cycles from now.
    void start_running(double vctrl, double nz, double cycles_to_div_edge);
    void set_reference(double first_rise_s);

    // SCENARIO HOOKS
    void run_until(double t);
    void set_reset(bool rst_n);
    void stop_reference();
    void restore_reference();
    void step_reference(double seconds);       // later edges move by seconds
    void set_frequency_offset(double hz) { offset_hz_ = hz; }
    void set_stuck_frequency(double hz) { stuck_hz_ = hz; }  // 0 releases it
    // A divider chain past its range: above limit_hz it counts counted_hz (0 releases it)
    void set_divider_limit(double limit_hz, double counted_hz) {
        divider_limit_hz_ = limit_hz;
        divider_counted_hz_ = counted_hz;
    }
    void set_tuning(const std::array<Table, kBands>& tune) { params_.tune = tune; }
    void set_host_bus(bool sel, bool we, int addr, int wdata);
    void wait_host_edges(int rising_edges);

    // OBSERVATION
    double now() const { return now_; }
    double vctrl() const { return filter_.vctrl; }
    double nz() const { return filter_.nz; }
    double oscillator_hz() const { return frequency(filter_.vctrl); }
    const ControllerOutputs& outputs() const { return out_; }
    const ControllerInputs& inputs() const { return in_; }
    bool corrector_settled() const { return pw_settled_; }
    const Params& params() const { return params_; }

    std::function<void(double)> on_ref_rise;  // reference edge at the detector
    std::function<void(double)> on_div_rise;  // divider edge at the detector
    std::function<void(double, const ControllerOutputs&, const ControllerOutputs&)> on_outputs;
    std::function<bool()> stop_when;          // checked after every event; true ends run_until
    // Asked at each reference falling edge; true shows the controller q's state before its last
    // step there, as a sample landing on q's step can read.
    std::function<bool()> misread_q;

  private:
    enum class Kind { QStep, DivLevel, UpRise, DnRise, PfdReset, WideUp, WideDn, VddrValid, OscRunning, PwSettled };
    struct Event {
        double t;
        long order;
        Kind kind;
        long gen;
        int value;
        bool operator>(const Event& other) const { return t != other.t ? t > other.t : order > other.order; }
    };
    struct Pulse {
        double up_set = kNever, dn_set = kNever;
        bool killed = false;
    };

    void schedule(double t, Kind kind, long gen, int value = 0);
    void advance(double t, double current);
    double current() const;
    double frequency(double vctrl) const;
    double counted(double hz) const;
    double trajectory(double dt, double current) const;
    double phase_gain(double dt, double current) const;
    double next_crossing(double horizon, double current) const;
    double next_ref_edge() const;
    double next_host_edge() const;
    long edge_index(double origin, double half, bool level) const;

    void handle(const Event& event);
    void oscillator_step();
    void ref_edge(bool rising);
    void div_edge();
    void pump_rise(bool up);
    void kill_detector();
    int open_pulse();
    bool wide_sample(int id, bool up_side) const;
    void reset_divider();
    void evaluate();
    void apply(const ControllerOutputs& before);

    Params params_;
    Controller& controller_;
    Filter filter_;
    double now_ = 0;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    long order_ = 0;

    // REFERENCE AND HOST CLOCK
    double ref_origin_ = 2e-9;
    bool ref_running_ = true, stop_after_fall_ = false;
    long ref_index_ = 0;            // next reference edge; even indices rise
    double host_origin_ = 1.3e-9;
    long host_index_ = 0;

    // OSCILLATOR AND DIVIDERS
    double phase_ = 0;              // oscillator cycles since it started
    double target_ = 8.0;           // phase of the prescaler's next rising edge
    double offset_hz_ = 0, stuck_hz_ = 0;
    double divider_limit_hz_ = 0, divider_counted_hz_ = 0;
    bool osc_running_ = false, vddr_ok_ = false;
    int johnson_ = 0;               // index into 00 01 11 10
    long osc_gen_ = 0, vddr_gen_ = 0, div_gen_ = 0;

    // DETECTOR AND PUMP
    bool en_ref_ = false, up_ff_ = false, dn_ff_ = false, up_on_ = false, dn_on_ = false;
    bool wide_up_ = false, wide_dn_ = false;
    long pfd_gen_ = 0;
    std::deque<Pulse> pulses_;
    int pulse_base_ = 0, open_ = -1;

    // CORRECTOR
    bool pw_settled_ = false;
    long pw_gen_ = 0;

    ControllerInputs in_;
    ControllerOutputs out_;
};

}  // namespace copwcl
