#include "linear.h"

#include <cmath>
#include <stdexcept>

namespace copwcl {

namespace {
constexpr double kPi = 3.14159265358979323846;
}

std::complex<double> filter_impedance(const LoopGains& loop, double f_hz) {
    const std::complex<double> s(0.0, 2.0 * kPi * f_hz);
    const double total = loop.c1_f + loop.c2_f;
    const double series = loop.c1_f * loop.c2_f / total;
    return (1.0 + s * loop.r_ohm * loop.c1_f) / (s * total * (1.0 + s * loop.r_ohm * series));
}

std::complex<double> open_loop(const LoopGains& loop, double f_hz) {
    const std::complex<double> s(0.0, 2.0 * kPi * f_hz);
    const std::complex<double> detector = loop.icp_a / (2.0 * kPi);
    const std::complex<double> oscillator = 2.0 * kPi * loop.kvco_hz_per_v / s;
    const std::complex<double> delay = std::exp(-s * loop.delay_s);
    return detector * filter_impedance(loop, f_hz) * oscillator * delay / loop.ratio;
}

double crossover_hz(const LoopGains& loop) {
    if (loop.icp_a <= 0 || loop.kvco_hz_per_v <= 0 || loop.r_ohm <= 0 || loop.c1_f <= 0 ||
        loop.c2_f <= 0 || loop.ratio <= 0)
        throw std::invalid_argument("loop gains must be positive");

    // |G| falls monotonically for this loop: bisect on a log scale
    double low = 1e3, high = 1e9;
    if (std::abs(open_loop(loop, low)) < 1.0 || std::abs(open_loop(loop, high)) > 1.0)
        throw std::runtime_error("no crossover between 1 kHz and 1 GHz");
    for (int k = 0; k < 200; ++k) {
        const double mid = std::sqrt(low * high);
        if (std::abs(open_loop(loop, mid)) > 1.0)
            low = mid;
        else
            high = mid;
    }
    return std::sqrt(low * high);
}

double phase_margin_deg(const LoopGains& loop) {
    const double phase = std::arg(open_loop(loop, crossover_hz(loop)));
    // arg lies in (-180, 180]; the loop's phase at crossover lies between -270 and -90 degrees
    double degrees = phase * 180.0 / kPi;
    if (degrees > 0) degrees -= 360.0;
    return 180.0 + degrees;
}

}  // namespace copwcl
