#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>
#include <vector>

#include "filter.h"
#include "linear.h"
#include "loop.h"
#include "params.h"
#include "runs.h"

using namespace copwcl;

namespace {

double arg(char** argv, int k) { return std::strtod(argv[k], nullptr); }

std::vector<double> list(const std::string& text) {
    std::vector<double> values;
    size_t start = 0;
    while (start < text.size()) {
        size_t end = text.find(',', start);
        if (end == std::string::npos) end = text.size();
        values.push_back(std::stod(text.substr(start, end - start)));
        start = end + 1;
    }
    return values;
}

// Band 6 held, the reference's first edge at 3 ns and the divider's one edge apart from it;
// prints both edges at the detector and the time at which wide first rises.
void wide_timing(const Params& params, double apart_s) {
    const double first_ref = 3e-9;
    FixedController hold(6);
    Loop loop(params, hold);
    loop.set_reference(first_ref);
    const double vctrl = params.vmid_v;
    loop.start_running(vctrl, vctrl, (first_ref + apart_s - params.div_delay_s) * params.frequency(6, vctrl));
    double ref = kNever, div = kNever, wide = kNever;
    loop.on_ref_rise = [&ref](double t) { ref = std::min(ref, t); };
    loop.on_div_rise = [&div](double t) { div = std::min(div, t); };
    loop.stop_when = [&loop, &wide]() {
        if (loop.inputs().wide && wide == kNever) wide = loop.now();
        return wide < kNever;
    };
    loop.run_until(first_ref + 0.5 / params.fref_hz);
    std::printf("ref_s = %.12g\ndiv_s = %.12g\nwide_s = %.12g\n", ref, div, wide);
}

}  // namespace

int main(int argc, char** argv) {
    const std::string what = argc > 1 ? argv[1] : "";
    try {
        if (what == "filter" && (argc == 9 || argc == 11)) {
            // filter R C1 C2 VCTRL NZ CURRENT DT [LOW HIGH]
            Filter filter{arg(argv, 2), arg(argv, 3), arg(argv, 4), arg(argv, 5), arg(argv, 6)};
            if (argc == 11) {
                filter.low = arg(argv, 9);
                filter.high = arg(argv, 10);
            }
            filter.advance(arg(argv, 8), arg(argv, 7));
            std::printf("vctrl = %.12g\nnz = %.12g\n", filter.vctrl, filter.nz);
            return 0;
        }
        if (what == "loop" && argc == 10) {
            // loop ICP KVCO RATIO R C1 C2 FREF DELAY
            LoopGains gains{arg(argv, 2), arg(argv, 3), arg(argv, 4), arg(argv, 5),
                            arg(argv, 6), arg(argv, 7), arg(argv, 8), arg(argv, 9)};
            std::printf("crossover_hz = %.9g\nphase_margin_deg = %.9g\n", crossover_hz(gains), phase_margin_deg(gains));
            return 0;
        }
        if (what == "params" && argc == 3) {
            const Params params = read_params(argv[2]);
            std::printf("corner = %s\nkvco_6 = %.6g\n", params.corner.c_str(), params.kvco(6, params.vmid_v));
            return 0;
        }
        if (what == "tune" && argc == 5) {
            // tune PARAMS BAND VCTRL,...
            const int band = std::atoi(argv[3]);
            const Params params = read_gain_params(argv[2], band);
            for (double vctrl : list(argv[4]))
                std::printf("%.9g %.12g %.12g\n", vctrl, params.frequency(band, vctrl), params.kvco(band, vctrl));
            return 0;
        }
        if (what == "wide" && argc == 4) {
            // wide PARAMS DIV_MINUS_REF_S
            wide_timing(read_params(argv[2]), arg(argv, 3));
            return 0;
        }
        if (what == "errors" && argc == 5) {
            // errors REF,... DIV,... PERIOD
            for (double error : phase_errors(list(argv[2]), list(argv[3]), arg(argv, 4)))
                std::printf("%.12g\n", error);
            return 0;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_checks %s: %s\n", what.c_str(), error.what());
        return 1;
    }
    std::fputs("usage: model_checks filter|loop|params|tune|wide|errors ...\n", stderr);
    return 2;
}
