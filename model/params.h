// Fitted block parameters of one corner, read from the fit's text file.
#pragma once

#include <array>
#include <string>
#include <vector>

namespace copwcl {

constexpr int kBands = 16;

struct Table {
    std::vector<double> x, y;
    double at(double v) const;       // linear, held flat beyond the ends
    double smooth(double v) const;   // cubic through the points, held flat beyond the ends
    double slope(double v) const;    // of the cubic, and its end slope beyond the ends

  private:
    double point_slope(size_t k) const;
};

struct Params {
    std::string corner;
    double temp_c = 0, vdd_v = 0;
    double fref_hz = 0, ratio = 0;

    std::array<Table, kBands> tune;  // oscillator frequency of each band against vctrl
    Table pump_up, pump_dn, pump_leak;

    double pfd_lock_pulse_s = 0, pfd_ref_delay_s = 0, pfd_div_delay_s = 0;
    double wide_lead_s = 0, wide_lag_s = 0;
    double wide_ref_delay_s = 0, wide_div_delay_s = 0;  // flag sampled after ref, after div
    double filter_r_ohm = 0, filter_c1_f = 0, filter_c2_f = 0;
    double vmid_v = 0, preset_tau_s = 0;
    double div_delay_s = 0, q_delay_s = 0;
    double creg_startup_s = 0, osc_startup_s = 0, pw_settle_s = 0;

    double frequency(int band, double vctrl) const { return tune[band].smooth(vctrl); }
    double kvco(int band, double vctrl) const { return tune[band].slope(vctrl); }
};

// Throws std::runtime_error naming the file and key on a missing, repeated or garbled entry.
Params read_params(const std::string& path);

// Only what the step mode needs: one band's table, the pump, detector, filter and divider delay.
Params read_params(const std::string& path, int only_band);

// Only what the linear loop's gain needs: fref, ratio, one band's table, the pump's up and down
// currents and the filter. Other entries are left at zero.
Params read_gain_params(const std::string& path, int band);

// Band tables blended between two corners' files (weight 0 gives a, 1 gives b).
Params blend_tuning(const Params& a, const Params& b, double weight);

}  // namespace copwcl
