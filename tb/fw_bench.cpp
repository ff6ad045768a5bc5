#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

#include "fw_harness.h"
#include "params.h"

using namespace copwcl;

namespace {

double number(const std::string& key, const std::string& text) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value)) throw std::invalid_argument(key + ": not a number: " + text);
    return value;
}

int integer(const std::string& key, const std::string& text) {
    size_t used = 0;
    long value = 0;
    try {
        value = std::stol(text, &used, 0);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || text.empty()) throw std::invalid_argument(key + ": not a whole number: " + text);
    return static_cast<int>(value);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs("usage: fw_bench params=FILE [band=N] [settle_wait=N] [fault=NAME] [slip_hz=X] [tune_scale=X]\n"
                   "                [start_after_us=X] [write=ADDR:VALUE] [expect=CODE]\n",
                   stderr);
        return 2;
    }
    try {
        std::map<std::string, std::string> keys;
        for (int k = 1; k < argc; ++k) {
            const std::string word = argv[k];
            const size_t equals = word.find('=');
            if (equals == std::string::npos || equals == 0 || equals + 1 == word.size())
                throw std::invalid_argument("not key=value: " + word);
            if (!keys.emplace(word.substr(0, equals), word.substr(equals + 1)).second)
                throw std::invalid_argument("given twice: " + word);
        }
        const std::set<std::string> known = {"params", "band", "settle_wait", "fault", "slip_hz", "tune_scale",
                                             "start_after_us", "write", "expect"};
        for (const auto& entry : keys)
            if (!known.count(entry.first)) throw std::invalid_argument("unknown key " + entry.first);
        if (!keys.count("params")) throw std::invalid_argument("params=FILE is needed");

        Params params = read_params(keys["params"]);
        if (keys.count("tune_scale")) {
            const double scale = number("tune_scale", keys["tune_scale"]);
            for (auto& table : params.tune)
                for (double& f : table.y) f *= scale;
        }
        FwSetup setup;
        if (keys.count("band")) setup.band = integer("band", keys["band"]);
        if (keys.count("settle_wait")) setup.settle_wait = integer("settle_wait", keys["settle_wait"]);
        if (keys.count("fault")) setup.fault = fw_fault(keys["fault"]);
        if (keys.count("slip_hz")) setup.slip_hz = number("slip_hz", keys["slip_hz"]);
        if (keys.count("start_after_us")) setup.start_after_s = number("start_after_us", keys["start_after_us"]) * 1e-6;
        if (keys.count("write")) {
            const std::string& text = keys["write"];
            const size_t colon = text.find(':');
            if (colon == std::string::npos) throw std::invalid_argument("write needs ADDR:VALUE");
            setup.write_only = true;
            setup.write_addr = integer("write", text.substr(0, colon));
            setup.write_value = integer("write", text.substr(colon + 1));
        }
        const int expect = keys.count("expect") ? fw_code(keys["expect"]) : -1;

        const FwRun run = run_fw(params, setup);

        std::printf("code = %d\nresult = %s\nwrites = %d\nhost_cycles = %ld\n", run.code, fw_code_name(run.code).c_str(),
                    run.writes, run.host_cycles);
        for (int addr = 0; addr < 16; ++addr)
            std::printf("register 0x%X = 0x%02X 0x%02X\n", addr, run.before[addr], run.after[addr]);
        const auto& out = run.outputs_after;
        std::printf("outputs = band %d bias_en %d vco_en %d creg_en %d cp_en %d lf_preset %d pw_en %d\n", out.band,
                    out.bias_en, out.vco_en, out.creg_en, out.cp_en, out.lf_preset, out.pw_en);
        std::printf("corrector_settled = %d\n", run.corrector_settled);
        if (expect >= 0) {
            const auto misses = fw_misses(setup, expect, run);
            for (const auto& miss : misses) std::printf("miss: %s\n", miss.c_str());
            std::printf("misses = %zu\n", misses.size());
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "fw_bench: %s\n", error.what());
        return 2;
    }
    return 0;
}
