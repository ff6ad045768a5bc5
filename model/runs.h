// Model runs shared by the model binary and the logic bench.
#pragma once

#include <cstdio>
#include <string>
#include <vector>

#include "linear.h"
#include "loop.h"
#include "params.h"

namespace copwcl {

constexpr double kResetRelease = 20e-9;

LoopGains gains_at(const Params& params, int band, double vctrl);

struct ColdStart {
    bool done = false;
    double seconds = 0;      // reset release to locked, settled and the corrector settled
    double locked_s = 0;     // reset release to locked
    int band = 0;
    double vctrl = 0;        // mean over the 64 reference edges after the end
};

// Power-up with the controller inside; trace (may be null) gets one line a reference edge.
ColdStart cold_start(Loop& loop, double limit_s, std::FILE* trace);

struct StepRecord {
    std::vector<double> error_s;   // divider minus reference at the detector, a compared cycle
    std::vector<double> vctrl, nz; // at each compared reference edge
};

StepRecord step_response(const Params& params, int band, double vctrl, double nz, double error_s, int cycles);

// Divider edge minus the nearest reference edge for each reference edge; throws when none lies
// within half a period.
std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& div, double period);

}  // namespace copwcl
