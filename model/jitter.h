// Integrated jitter of the sampling edge from a noise file, shaped by the linear loop (an estimate).
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "linear.h"

namespace copwcl {

struct JitterResult {
    double total_fs = 0;
    std::vector<std::pair<std::string, double>> shares_fs;
};

JitterResult integrated_jitter(const LoopGains& loop, const std::string& noise_path, double f_low_hz,
                               double f_high_hz);

}  // namespace copwcl
