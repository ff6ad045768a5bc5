// Linear phase-domain model of the charge-pump loop at one lock point.
#pragma once

#include <complex>

namespace copwcl {

struct LoopGains {
    double icp_a = 0.0;          // mean of up and down currents at the lock point
    double kvco_hz_per_v = 0.0;  // df/dvctrl at the lock point
    double ratio = 32.0;         // feedback division
    double r_ohm = 0.0;          // filter series resistor
    double c1_f = 0.0;           // filter series capacitor
    double c2_f = 0.0;           // filter shunt capacitor
    double fref_hz = 125e6;
    double delay_s = 0.0;        // detector sampling delay and reset delay, as a pure delay
};

// filter impedance seen by the pump (V/A)
std::complex<double> filter_impedance(const LoopGains& loop, double f_hz);

// open-loop gain of phase at the divider output per phase at the reference
std::complex<double> open_loop(const LoopGains& loop, double f_hz);

// unity-gain frequency of open_loop (Hz) and phase margin there (degrees)
double crossover_hz(const LoopGains& loop);
double phase_margin_deg(const LoopGains& loop);

}  // namespace copwcl
