#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <sys/stat.h>

#include "controller.h"
#include "jitter.h"
#include "linear.h"
#include "loop.h"
#include "params.h"
#include "ramp.h"
#include "runs.h"

using namespace copwcl;

namespace {

constexpr double kColdStartLimit = 100e-6;
constexpr double kWindowLow = 0.30, kWindowHigh = 0.85;

const char* kUsage =
    "usage: copwcl_model coldstart --params P [--out DIR]\n"
    "       copwcl_model step --params P --band B --vctrl V --nz V --error-ps E --cycles K [--out FILE]\n"
    "       copwcl_model jitter --params P --noise FILE\n"
    "       copwcl_model crossover --params P --band B --vctrl V\n"
    "       copwcl_model ramp --params-cold P --params P --params-hot P [--rate-c-per-us R]\n";

class Options {
  public:
    Options(int argc, char** argv, int first) {
        for (int k = first; k < argc; k += 2) {
            if (std::strncmp(argv[k], "--", 2) != 0 || k + 1 >= argc)
                throw std::invalid_argument(std::string("bad argument: ") + argv[k]);
            if (!values_.emplace(argv[k] + 2, argv[k + 1]).second)
                throw std::invalid_argument(std::string("repeated option: ") + argv[k]);
        }
    }
    std::string text(const std::string& name) {
        const auto found = values_.find(name);
        if (found == values_.end()) throw std::invalid_argument("missing option --" + name);
        used_[name] = true;
        return found->second;
    }
    std::string text(const std::string& name, const std::string& fallback) {
        return values_.count(name) ? text(name) : fallback;
    }
    double number(const std::string& name) {
        const std::string word = text(name);
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(value))
            throw std::invalid_argument("--" + name + ": not a number: " + word);
        return value;
    }
    int integer(const std::string& name) {
        const double value = number(name);
        if (value != std::floor(value)) throw std::invalid_argument("--" + name + " must be a whole number");
        return static_cast<int>(value);
    }
    void finish() const {
        for (const auto& entry : values_)
            if (!used_.count(entry.first)) throw std::invalid_argument("unknown option --" + entry.first);
    }

  private:
    std::map<std::string, std::string> values_;
    std::map<std::string, bool> used_;
};

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

void print_gains(const Params& params, int band, double vctrl, const char* bandwidth, const char* margin) {
    const LoopGains gains = gains_at(params, band, vctrl);
    print(bandwidth, crossover_hz(gains) * 1e-6);
    print(margin, phase_margin_deg(gains));
}

ColdStart locked_start(const Params& params, const std::string& out_dir) {
    VerilatedController controller;
    Loop loop(params, controller);
    std::FILE* trace = nullptr;
    if (!out_dir.empty()) {
        mkdir(out_dir.c_str(), 0755);
        trace = std::fopen((out_dir + "/coldstart.txt").c_str(), "w");
        if (!trace) throw std::runtime_error(out_dir + "/coldstart.txt: cannot write");
    }
    const ColdStart start = cold_start(loop, kColdStartLimit, trace);
    if (trace) std::fclose(trace);
    if (!start.done)
        throw std::runtime_error("no lock within 100 us of reset (cal_fail " +
                                 std::to_string(loop.outputs().cal_fail) + ", band " +
                                 std::to_string(loop.outputs().band) + ")");
    return start;
}

int coldstart(Options& options) {
    const Params params = read_params(options.text("params"));
    const std::string out_dir = options.text("out", "");
    options.finish();

    const ColdStart start = locked_start(params, out_dir);
    print("coldstart_us", start.seconds * 1e6);
    print("lock_us", start.locked_s * 1e6);
    std::printf("lock_band = %d\n", start.band);
    print("vctrl_lock_v", start.vctrl);
    print_gains(params, start.band, start.vctrl, "bandwidth_mhz", "phase_margin_deg");
    print_gains(params, start.band, kWindowLow, "bandwidth_low_mhz", "phase_margin_low_deg");
    print_gains(params, start.band, kWindowHigh, "bandwidth_high_mhz", "phase_margin_high_deg");
    return 0;
}

int step(Options& options) {
    const std::string path = options.text("params");
    const int band = options.integer("band");
    if (band < 0 || band >= kBands) throw std::invalid_argument("--band must be 0 to 15");
    const Params params = read_params(path, band);
    const double vctrl = options.number("vctrl");
    const double nz = options.number("nz");
    const double error_ps = options.number("error-ps");
    const int cycles = options.integer("cycles");
    const std::string out = options.text("out", "");
    options.finish();

    const StepRecord record = step_response(params, band, vctrl, nz, error_ps * 1e-12, cycles);
    std::FILE* file = out.empty() ? stdout : std::fopen(out.c_str(), "w");
    if (!file) throw std::runtime_error(out + ": cannot write");
    std::fprintf(file, "# cycle error_ps vctrl_v nz_v (error: divider minus reference at the detector)\n");
    for (size_t k = 0; k < record.error_s.size(); ++k)
        std::fprintf(file, "%zu %.6f %.6f %.6f\n", k, record.error_s[k] * 1e12, record.vctrl[k], record.nz[k]);
    if (!out.empty()) {
        std::fclose(file);
        print("first_error_ps", record.error_s.front() * 1e12);
        print("last_error_ps", record.error_s.back() * 1e12);
    }
    return 0;
}

int jitter(Options& options) {
    const Params params = read_params(options.text("params"));
    const std::string noise = options.text("noise");
    options.finish();

    const ColdStart start = locked_start(params, "");
    const LoopGains gains = gains_at(params, start.band, start.vctrl);
    const JitterResult result = integrated_jitter(gains, noise, 10e3, 50e6);
    print("jitter_fs", result.total_fs);
    for (const auto& share : result.shares_fs) {
        std::string name = share.first;
        for (char& c : name)
            if (!std::isalnum(static_cast<unsigned char>(c))) c = '_';
        std::printf("jitter_%s_fs = %.6g\n", name.c_str(), share.second);
    }
    return 0;
}

int crossover(Options& options) {
    const std::string path = options.text("params");
    const int band = options.integer("band");
    if (band < 0 || band >= kBands) throw std::invalid_argument("--band must be 0 to 15");
    const double vctrl = options.number("vctrl");
    options.finish();

    const Params params = read_gain_params(path, band);
    const Table& tune = params.tune[band];
    if (vctrl < tune.x.front() || vctrl > tune.x.back())
        throw std::invalid_argument("--vctrl lies outside tune_vctrl_v");

    // The file holds no detector timing, so the loop's delay lacks the lock pulse. A delay moves
    // only the phase, so the crossover is exact, and no phase margin is printed.
    print("crossover_mhz", crossover_hz(gains_at(params, band, vctrl)) * 1e-6);
    return 0;
}

int ramp(Options& options) {
    const Params cold = read_params(options.text("params-cold"));
    const Params typical = read_params(options.text("params"));
    const Params hot = read_params(options.text("params-hot"));
    const double rate = std::stod(options.text("rate-c-per-us", "1"));
    options.finish();

    const RampResult result = temperature_ramp(cold, typical, hot, rate * 1e6);
    std::printf("lock_band = %d\n", result.band);
    print("vctrl_min_v", result.vctrl_min);
    print("vctrl_max_v", result.vctrl_max);
    std::printf("lol_events = %d\n", result.lol_events);
    std::printf("band_changes = %d\n", result.band_changes);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    const std::string mode = argv[1];
    try {
        Options options(argc, argv, 2);
        if (mode == "coldstart") return coldstart(options);
        if (mode == "step") return step(options);
        if (mode == "jitter") return jitter(options);
        if (mode == "crossover") return crossover(options);
        if (mode == "ramp") return ramp(options);
        std::fputs(kUsage, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "copwcl_model %s: %s\n", mode.c_str(), error.what());
        return 1;
    }
}
