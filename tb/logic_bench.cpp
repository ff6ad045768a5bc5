#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "controller.h"
#include "fw_harness.h"
#include "loop.h"
#include "params.h"
#include "runs.h"

using namespace copwcl;

namespace {

constexpr int kCtrl = 0x0, kBand = 0x1, kStatus = 0x2, kResult = 0x3, kVddrWait = 0x4, kSettleWait = 0x5;
constexpr int kCountLow = 0x6, kCountHigh = 0x7, kId = 0x8;
constexpr int kTargetCount = 512;

// A case file that can't be read stops the bench: it is an error, not a miss.
class CaseError : public std::runtime_error {
    using std::runtime_error::runtime_error;
};

// CASE FILE

class Case {
  public:
    explicit Case(const std::string& path) : path_(path) {
        std::ifstream file(path);
        if (!file) throw CaseError(path + ": cannot open");
        const size_t slash = path.find_last_of('/');
        dir_ = slash == std::string::npos ? "." : path.substr(0, slash);
        name_ = path.substr(slash == std::string::npos ? 0 : slash + 1);
        name_ = name_.substr(0, name_.rfind(".case"));
        std::string line;
        while (std::getline(file, line)) {
            line = line.substr(0, line.find('#'));
            if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
            const size_t equals = line.find('=');
            std::istringstream key_stream(line.substr(0, equals));
            std::string key, extra;
            key_stream >> key;
            if (equals == std::string::npos || key.empty() || (key_stream >> extra))
                throw CaseError(path + ": not a key = value line: " + line);
            std::string value = line.substr(equals + 1);
            value.erase(0, value.find_first_not_of(" \t"));
            value.erase(value.find_last_not_of(" \t\r") + 1);
            if (value.empty() || !keys_.emplace(key, value).second)
                throw CaseError(path + ": " + key + " empty or given twice");
        }
    }

    const std::string& name() const { return name_; }
    bool has(const std::string& key) const { return keys_.count(key) != 0; }

    std::string text(const std::string& key) {
        const auto found = keys_.find(key);
        if (found == keys_.end()) throw CaseError(path_ + ": missing key " + key);
        used_.insert(key);
        return found->second;
    }

    std::vector<double> numbers(const std::string& key) {
        std::istringstream stream(text(key));
        std::vector<double> values;
        for (std::string word; stream >> word;) {
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(word, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != word.size() || !std::isfinite(value)) throw CaseError(path_ + ": " + key + ": not a number: " + word);
            values.push_back(value);
        }
        return values;
    }

    double number(const std::string& key) {
        const auto values = numbers(key);
        if (values.size() != 1) throw CaseError(path_ + ": " + key + " needs one number");
        return values[0];
    }

    int integer(const std::string& key) {
        const double value = number(key);
        if (value != std::floor(value)) throw CaseError(path_ + ": " + key + " must be a whole number");
        return static_cast<int>(value);
    }

    // The plant parameters, moved as the case asks.
    Params params() {
        Params p = read_params(dir_ + "/" + text("params"));
        if (has("tune_scale")) {
            const double scale = number("tune_scale");
            for (auto& table : p.tune)
                for (double& f : table.y) f *= scale;
        }
        if (has("creg_startup_s")) p.creg_startup_s = number("creg_startup_s");
        if (has("band_at_vmid")) {
            const auto values = numbers("band_at_vmid");
            if (values.size() != 2 || values[0] < 0 || values[0] >= kBands || values[0] != std::floor(values[0]))
                throw CaseError(path_ + ": band_at_vmid needs a band and a frequency");
            const double shift = values[1] - p.frequency(static_cast<int>(values[0]), p.vmid_v);
            for (auto& table : p.tune)
                for (double& f : table.y) f += shift;
        }
        return p;
    }

    void finish() const {
        for (const auto& entry : keys_)
            if (!used_.count(entry.first)) throw CaseError(path_ + ": unknown key " + entry.first);
    }

  private:
    std::string path_, dir_, name_;
    std::map<std::string, std::string> keys_;
    std::set<std::string> used_;
};

// BENCH AROUND ONE CONTROLLER

using Flag = bool ControllerOutputs::*;

class Bench {
  public:
    explicit Bench(const Params& params) : params(params), loop(params, controller) {
        for (Flag flag : kFlags)
            if (loop.outputs().*flag) changes_.push_back({0.0, flag, true});
        loop.on_outputs = [this](double t, const ControllerOutputs& before, const ControllerOutputs& after) {
            for (Flag flag : kFlags)
                if (before.*flag != after.*flag) changes_.push_back({t, flag, after.*flag});
        };
    }

    double period() const { return 1.0 / params.fref_hz; }

    // first time flag went to level in [from, to), or kNever
    double first(Flag flag, bool level, double from, double to = kNever) const {
        for (const auto& change : changes_)
            if (change.flag == flag && change.level == level && change.t >= from && change.t < to) return change.t;
        return kNever;
    }

    bool level_at(Flag flag, double t) const {
        bool level = false;
        for (const auto& change : changes_)
            if (change.flag == flag && change.t <= t) level = change.level;
        return level;
    }

    bool ever(Flag flag, bool level, double from, double to) const {
        return level_at(flag, from) == level || first(flag, level, from, to) < kNever;
    }

    void write(int addr, int data) {
        loop.wait_host_edges(1);
        loop.set_host_bus(true, true, addr, data);
        loop.wait_host_edges(1);
        loop.set_host_bus(false, false, 0, 0);
    }

    int read(int addr) {
        loop.wait_host_edges(1);
        loop.set_host_bus(true, false, addr, 0);
        loop.wait_host_edges(2);
        const int value = loop.outputs().rdata;
        loop.set_host_bus(false, false, 0, 0);
        return value;
    }

    ColdStart start(double limit_s) { return cold_start(loop, limit_s, nullptr); }

    // the pump's enable to the first lock after it: the acquisition that the controller times
    double acquisition() const {
        const double locked = first(&ControllerOutputs::locked, true, 0);
        double enabled = kNever;
        for (const auto& change : changes_)
            if (change.flag == &ControllerOutputs::cp_en && change.level && change.t <= locked) enabled = change.t;
        return locked < kNever && enabled < kNever ? locked - enabled : kNever;
    }

    Params params;
    VerilatedController controller;
    Loop loop;

  private:
    struct Change {
        double t;
        Flag flag;
        bool level;
    };
    static constexpr Flag kFlags[] = {&ControllerOutputs::bias_en, &ControllerOutputs::vco_en,
                                      &ControllerOutputs::creg_en, &ControllerOutputs::cp_en,
                                      &ControllerOutputs::lf_preset, &ControllerOutputs::div_rst_n,
                                      &ControllerOutputs::pw_en, &ControllerOutputs::locked,
                                      &ControllerOutputs::lol, &ControllerOutputs::settled,
                                      &ControllerOutputs::cal_fail};
    std::vector<Change> changes_;
};


// RESULTS

struct Outcome {
    std::vector<std::string> misses;
    std::string note;
    void check(bool ok, const std::string& what) {
        if (!ok) misses.push_back(what);
    }
};

std::string us(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f us", seconds * 1e6);
    return text;
}

// SCENARIOS

Outcome coldstart(Case& c) {
    const double limit = c.number("limit_us") * 1e-6;
    Bench bench(c.params());
    c.finish();
    Outcome outcome;
    const ColdStart start = bench.start(limit);
    outcome.check(start.done, "not locked and settled within " + us(limit));
    outcome.check(!bench.ever(&ControllerOutputs::cal_fail, true, 0, bench.loop.now()), "cal_fail raised");
    outcome.check(!bench.ever(&ControllerOutputs::lol, true, 0, bench.loop.now()), "lol raised");
    if (start.done)
        outcome.note = "coldstart " + us(start.seconds) + ", band " + std::to_string(start.band) + ", acquired in " +
                       us(bench.acquisition());
    return outcome;
}

Outcome cal_fail(Case& c) {
    const double run = c.number("run_us") * 1e-6;
    const int expect_band = c.integer("expect_band");
    Bench bench(c.params());
    c.finish();
    Outcome outcome;
    bench.start(run);
    const double end = bench.loop.now();
    outcome.check(bench.level_at(&ControllerOutputs::cal_fail, end), "cal_fail not raised");
    outcome.check(bench.loop.outputs().band == expect_band,
                  "band " + std::to_string(bench.loop.outputs().band) + " kept, closest is " + std::to_string(expect_band));
    outcome.check(!bench.ever(&ControllerOutputs::locked, true, 0, end), "locked raised");
    outcome.check(bench.read(kResult) == expect_band, "RESULT does not read the kept band");
    outcome.check((bench.read(kStatus) & 0x08) != 0, "STATUS.cal_fail not set");
    return outcome;
}

// A divider chain that counts low above a frequency: the search may lock on the band that a
// full-range chain gives, or raise cal_fail, and never locks on another band.
Outcome divider_limit(Case& c) {
    const double run = c.number("run_us") * 1e-6;
    const double limit = c.number("divider_limit_hz");
    const double counted = c.number("divider_counted_hz");
    const Params params = c.params();
    c.finish();
    Bench reference(params);
    const ColdStart good = reference.start(run);
    Outcome outcome;
    outcome.check(good.done, "the full-range chain did not lock within " + us(run));
    Bench bench(params);
    bench.loop.set_divider_limit(limit, counted);
    bench.start(run);
    const double end = bench.loop.now();
    const bool locked = bench.ever(&ControllerOutputs::locked, true, 0, end);
    const bool failed = bench.level_at(&ControllerOutputs::cal_fail, end);
    const int band = bench.loop.outputs().band;
    outcome.check(locked || failed, "neither locked nor cal_fail by " + us(run));
    outcome.check(!locked || band == good.band,
                  "locked on band " + std::to_string(band) + ", the full-range chain locks on " + std::to_string(good.band));
    outcome.check(!(locked && failed), "locked with cal_fail raised");
    outcome.note = std::string(locked ? "locked" : failed ? "cal_fail" : "neither") + ", band " + std::to_string(band) +
                   " (full range: band " + std::to_string(good.band) + "), vctrl " +
                   std::to_string(bench.loop.vctrl()) + " V, " + std::to_string(bench.loop.oscillator_hz() * 1e-9) +
                   " GHz, lol " + std::to_string(bench.loop.outputs().lol);
    return outcome;
}

// As divider_limit: the loop never locks on the band found, so cal_fail must rise expect_cycles
// after cp_en with the pump stopped and the filter preset, and a search written by the host must
// clear it.
Outcome acquire_timeout(Case& c) {
    const double run = c.number("run_us") * 1e-6;
    const double limit = c.number("divider_limit_hz");
    const double counted = c.number("divider_counted_hz");
    const int expect = c.integer("expect_cycles");
    Bench bench(c.params());
    c.finish();
    bench.loop.set_divider_limit(limit, counted);
    bench.start(run);
    Outcome outcome;
    const double enabled = bench.first(&ControllerOutputs::cp_en, true, 0);
    const double failed = bench.first(&ControllerOutputs::cal_fail, true, 0);
    if (enabled == kNever || failed == kNever) {
        outcome.check(false, enabled == kNever ? "cp_en never raised" : "cal_fail not raised by " + us(run));
        return outcome;
    }
    const double cycles = (failed - enabled) / bench.period();
    outcome.check(cycles >= expect - 0.5 && cycles <= expect + 3.5,
                  "cal_fail " + std::to_string(cycles) + " cycles after cp_en");
    outcome.check(!bench.ever(&ControllerOutputs::locked, true, 0, bench.loop.now()), "locked raised");
    const auto& out = bench.loop.outputs();
    outcome.check(!out.cp_en && out.lf_preset, "pump enabled or preset open after the time-out");
    outcome.check((bench.read(kStatus) & 0x08) != 0, "STATUS.cal_fail not set");

    // the retry starts at another phase of the reference and may lock, on the same band only
    const int band = out.band;
    const double retried = bench.loop.now();
    bench.write(kCtrl, 0x11);
    bench.loop.run_until(retried + run);
    const double cleared = bench.first(&ControllerOutputs::cal_fail, false, retried);
    const double relocked = bench.first(&ControllerOutputs::locked, true, retried);
    const bool again = cleared < kNever && bench.first(&ControllerOutputs::cal_fail, true, cleared) < kNever;
    outcome.check(cleared < kNever, "cal_fail not cleared by a new search");
    outcome.check(again || relocked < kNever, "neither locked nor cal_fail after the new search");
    outcome.check(relocked == kNever || out.band == band,
                  "locked on band " + std::to_string(out.band) + " after the new search, band " + std::to_string(band) +
                      " before");
    outcome.note = "cal_fail " + std::to_string(static_cast<int>(std::lround(cycles))) + " cycles after cp_en, then " +
                   (relocked < kNever ? "locked" : again ? "cal_fail" : "neither") + " on band " +
                   std::to_string(out.band) + " after a new search";
    return outcome;
}

// The offset is given in Hz, or as the number of cycles that wide stays low while the
// divider edge drifts through the detector's window (wide_lead_s + wide_lag_s).
Outcome stuck(Case& c) {
    Params params = c.params();
    const double nominal = params.fref_hz * params.ratio;
    double offset = 0;
    if (c.has("quiet_cycles")) {
        const double quiet = c.number("quiet_cycles");
        const double sign = c.number("sign");
        const double drift = (params.wide_lead_s + params.wide_lag_s) / quiet;
        offset = sign * nominal * drift * params.fref_hz;
    } else {
        offset = c.number("stuck_offset_hz");
    }
    const double run = c.number("run_us") * 1e-6;
    c.finish();
    Bench bench(params);
    bench.loop.set_stuck_frequency(nominal + offset);
    bench.start(run);
    Outcome outcome;
    outcome.check(!bench.ever(&ControllerOutputs::locked, true, 0, bench.loop.now()),
                  "locked raised at " + us(bench.first(&ControllerOutputs::locked, true, 0)));
    char text[48];
    std::snprintf(text, sizeof text, "oscillator %+.3f MHz off", offset * 1e-6);
    outcome.note = text;
    return outcome;
}

Outcome ref_stop(Case& c) {
    const double stop = c.number("stop_us") * 1e-6;
    const double relock = c.number("relock_us") * 1e-6;
    Bench bench(c.params());
    c.finish();
    Outcome outcome;
    if (!bench.start(40e-6).done) {
        outcome.check(false, "no lock before the reference was stopped");
        return outcome;
    }
    bench.loop.run_until(bench.loop.now() + 1e-6);
    const double stopped = bench.loop.now();
    bench.loop.stop_reference();
    bench.loop.run_until(stopped + stop);
    const double restored = bench.loop.now();
    const auto& out = bench.loop.outputs();
    outcome.check(bench.first(&ControllerOutputs::lol, true, stopped, restored) < kNever, "lol not raised");
    outcome.check(!out.cp_en, "cp_en high with the reference stopped");
    outcome.check(!out.locked && !out.settled, "locked or settled high with the reference stopped");
    outcome.check((bench.read(kStatus) & 0x02) != 0, "STATUS.lol not readable on the host clock");

    bench.loop.restore_reference();
    bench.loop.stop_when = [&bench]() { return bench.loop.outputs().locked; };
    bench.loop.run_until(restored + relock);
    bench.loop.stop_when = nullptr;
    outcome.check(bench.first(&ControllerOutputs::lf_preset, true, restored) < kNever, "no new search");
    const double again = bench.first(&ControllerOutputs::locked, true, restored);
    outcome.check(again < kNever, "no relock within " + us(relock));
    if (again < kNever) outcome.note = "relocked " + us(again - restored) + " after the reference returned";
    return outcome;
}

Outcome slip(Case& c) {
    const double slip_hz = c.number("slip_hz");
    const double detect = c.number("detect_us") * 1e-6;
    Bench bench(c.params());
    c.finish();
    Outcome outcome;
    if (!bench.start(40e-6).done) {
        outcome.check(false, "no lock before the slip");
        return outcome;
    }
    const double slipped = bench.loop.now();
    bench.loop.set_stuck_frequency(bench.loop.oscillator_hz() + slip_hz);
    bench.loop.run_until(slipped + detect);
    const double lol = bench.first(&ControllerOutputs::lol, true, slipped);
    outcome.check(lol < kNever, "lol not raised within " + us(detect));
    outcome.check(bench.first(&ControllerOutputs::locked, false, slipped) < kNever, "locked not cleared");
    if (lol < kNever) outcome.note = "lol " + us(lol - slipped) + " after the slip";
    return outcome;
}

Outcome band_step(Case& c) {
    const int expect_band = c.integer("expect_band");
    Bench bench(c.params());
    c.finish();
    Outcome outcome;
    const ColdStart start = bench.start(40e-6);
    outcome.check(start.done, "no lock");
    outcome.check(bench.loop.outputs().band == expect_band,
                  "band " + std::to_string(bench.loop.outputs().band) + " chosen, nearest is " + std::to_string(expect_band));
    return outcome;
}

// The oscillator is held a little off ratio x fref, so the window ends creep across div's edge
// from window to window (offset_hz = 347 kHz moves them about 100 ps a window), and the reference
// is stepped 100 ps further in each run once the search starts, before its first window: the
// oscillator starts on a reference edge, so only a step after the divider's release moves the
// window ends against div. A right reading at both ends is within one count of the true count, a
// miscount is four off.
Outcome window_sweep(Case& c) {
    const double step = c.number("step_ps") * 1e-12;
    const int steps = c.integer("steps");
    const double offset = c.number("offset_hz");
    const Params params = c.params();
    c.finish();
    const double nominal = params.fref_hz * params.ratio;
    const double expected = kTargetCount * (nominal + offset) / nominal;
    Outcome outcome;
    int reads = 0, windows = 0;
    for (int k = 0; k < steps; ++k) {
        Bench bench(params);
        bench.loop.set_stuck_frequency(nominal + offset);
        bench.loop.run_until(kResetRelease);
        bench.loop.set_reset(true);
        bench.loop.stop_when = [&bench]() { return bench.loop.outputs().lf_preset && bench.loop.outputs().div_rst_n; };
        bench.loop.run_until(20e-6);
        bench.loop.stop_when = nullptr;
        bench.loop.step_reference(k * step);
        bool searching = false;
        int previous = -1;
        while (bench.loop.now() < 30e-6) {
            const auto& out = bench.loop.outputs();
            if (out.lf_preset) searching = true;
            if (searching && (out.cp_en || out.cal_fail || !out.lf_preset)) break;
            const int count = bench.read(kCountLow) | (bench.read(kCountHigh) << 8);
            if (searching && count != 0) {
                ++reads;
                // each window end moves the band to the next trial, so a new band is a new window
                if (out.band != previous) ++windows;
                previous = out.band;
                if (std::fabs(count - expected) >= 1.0) {
                    outcome.check(false, "count " + std::to_string(count) + " with the reference moved " +
                                             std::to_string(static_cast<int>(std::lround(k * step * 1e12))) + " ps");
                    break;
                }
            }
            bench.loop.run_until(bench.loop.now() + 150e-9);
        }
        outcome.check(searching, "no search at step " + std::to_string(k));
        outcome.check(!bench.loop.outputs().cal_fail, "cal_fail at step " + std::to_string(k));
    }
    outcome.check(reads >= steps, "fewer counts read than runs");
    outcome.note = std::to_string(reads) + " counts read over " + std::to_string(steps) + " phases, " +
                   std::to_string(windows) + " windows seen";
    return outcome;
}

// One q reading misread at a time, at each reference falling edge from first_cycle to last_cycle
// after lock (0 is the first), one run each; the misread reads q one step early, one count low.
Outcome q_misread(Case& c) {
    const int first = c.integer("first_cycle");
    const int last = c.integer("last_cycle");
    const double watch = c.number("watch_us") * 1e-6;
    const Params params = c.params();
    c.finish();
    if (first < 0 || last < first) throw CaseError(c.name() + ": needs 0 <= first_cycle <= last_cycle");
    Outcome outcome;
    std::string lost;
    for (int k = first; k <= last; ++k) {
        Bench bench(params);
        bench.loop.run_until(kResetRelease);
        bench.loop.set_reset(true);
        bench.loop.stop_when = [&bench]() { return bench.loop.outputs().locked; };
        bench.loop.run_until(40e-6);
        bench.loop.stop_when = nullptr;
        if (!bench.loop.outputs().locked) {
            outcome.check(false, "no lock before the misread at cycle " + std::to_string(k));
            return outcome;
        }
        const double locked = bench.loop.now();
        int falls = 0;
        bench.loop.misread_q = [&falls, k]() { return falls++ == k; };
        bench.loop.run_until(locked + (k + 1) * bench.period() + watch);
        outcome.check(falls > k, "misread at cycle " + std::to_string(k) + " never made");
        if (bench.first(&ControllerOutputs::locked, false, locked) < kNever ||
            bench.first(&ControllerOutputs::lol, true, locked) < kNever)
            lost += " " + std::to_string(k);
    }
    outcome.check(lost.empty(), "locked cleared or lol raised by a misread at cycles after lock:" + lost);
    outcome.note = "readings misread " + std::to_string(first) + " to " + std::to_string(last) + " cycles after lock";
    return outcome;
}

// Every q reading in TRACK is a coin toss between q's state and the one before it, as when each
// sample lands on q's step. Seeded, so a run repeats.
Outcome q_random(Case& c) {
    const double limit = c.number("limit_us") * 1e-6;
    const double watch = c.number("watch_us") * 1e-6;
    const unsigned seed = static_cast<unsigned>(c.integer("seed"));
    Bench bench(c.params());
    c.finish();
    unsigned state = seed ? seed : 1;
    int misread = 0;
    bench.loop.misread_q = [&bench, &state, &misread]() {
        if (bench.loop.outputs().lf_preset) return false;
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        const bool flip = (state & 1) != 0;
        misread += flip;
        return flip;
    };
    Outcome outcome;
    const ColdStart start = bench.start(limit);
    outcome.check(start.done, "not locked and settled within " + us(limit));
    const double end = bench.loop.now();
    if (start.done) bench.loop.run_until(end + watch);
    const double last = bench.loop.now();
    outcome.check(!bench.ever(&ControllerOutputs::cal_fail, true, 0, last), "cal_fail raised");
    outcome.check(!bench.ever(&ControllerOutputs::lol, true, 0, last), "lol raised");
    outcome.check(!start.done || bench.first(&ControllerOutputs::locked, false, end) == kNever,
                  "locked cleared within " + us(watch) + " after the start");
    outcome.check(misread > 0, "no reading misread");
    if (start.done) outcome.note = "coldstart " + us(start.seconds) + ", " + std::to_string(misread) + " readings misread";
    return outcome;
}

Outcome corrector_settle(Case& c) {
    const int expect_cycles = c.integer("expect_cycles");
    const int spare = c.integer("spare_cycles");
    Bench bench(c.params());
    c.finish();
    Outcome outcome;
    if (!bench.start(40e-6).done) {
        outcome.check(false, "no lock");
        return outcome;
    }
    const double enabled = bench.first(&ControllerOutputs::pw_en, true, 0);
    const double settled = bench.first(&ControllerOutputs::settled, true, 0);
    const double cycles = (settled - enabled) / bench.period();
    outcome.check(enabled < kNever && settled < kNever && cycles >= expect_cycles - 0.5 && cycles <= expect_cycles + spare + 0.5,
                  "settled " + std::to_string(cycles) + " cycles after pw_en");
    outcome.check(bench.params.pw_settle_s < settled - enabled, "flag before the corrector settles");
    outcome.note = "settled " + std::to_string(static_cast<int>(std::lround(cycles))) + " cycles after pw_en";
    return outcome;
}

Outcome register_guard(Case& c) {
    Bench bench(c.params());
    c.finish();
    Outcome outcome;
    bench.loop.run_until(kResetRelease);
    bench.loop.set_reset(true);
    bench.loop.run_until(1e-6);

    outcome.check(bench.read(kId) == 0xC5, "ID does not read 0xC5");

    // manual mode with everything off; a search already running finishes on its own first
    bench.write(kCtrl, 0x00);
    const double quiet_by = bench.loop.now() + 20e-6;
    while ((bench.read(kStatus) & 0x20) != 0 && bench.loop.now() < quiet_by) bench.loop.run_until(bench.loop.now() + 0.5e-6);
    bench.loop.run_until(bench.loop.now() + 1e-6);

    auto snapshot = [&bench]() {
        std::vector<int> values;
        for (int addr = 0; addr < 16; ++addr) values.push_back(bench.read(addr));
        const auto& out = bench.loop.outputs();
        values.insert(values.end(), {out.band, out.bias_en, out.vco_en, out.creg_en, out.cp_en, out.lf_preset,
                                     out.div_rst_n, out.pw_en, out.locked, out.lol, out.settled, out.cal_fail});
        return values;
    };
    const auto still = snapshot();
    bench.loop.run_until(bench.loop.now() + 1e-6);
    const auto before = snapshot();
    if (still != before) {
        outcome.check(false, "state still moving before the writes");
        return outcome;
    }
    const std::vector<std::pair<int, int>> bad = {
        {kCtrl, 0x80}, {kCtrl, 0x8F}, {kBand, 0x10}, {kBand, 0xFF}, {kStatus, 0xFF}, {kResult, 0x0F},
        {kCountLow, 0xFF}, {kCountHigh, 0xFF}, {kId, 0x00}};
    for (const auto& write : bad) bench.write(write.first, write.second);
    for (int addr = 0x9; addr < 16; ++addr) bench.write(addr, 0xFF);
    bench.loop.run_until(bench.loop.now() + 1e-6);
    const auto after = snapshot();
    for (size_t k = 0; k < before.size(); ++k)
        outcome.check(before[k] == after[k], (k < 16 ? "register " + std::to_string(k) : "output " + std::to_string(k - 16)) +
                                                 " changed by an ignored write");

    // the same bus does change writable fields
    bench.write(kBand, 0x05);
    bench.write(kSettleWait, 0x09);
    outcome.check(bench.read(kBand) == 0x05, "BAND write not taken");
    outcome.check(bench.read(kSettleWait) == 0x09, "SETTLE_WAIT write not taken");
    outcome.check(bench.read(kVddrWait) == before[kVddrWait], "VDDR_WAIT moved");
    return outcome;
}

// The bring-up code in fw/ through the register port, with its return code and the registers read
// back after it.
Outcome bringup(Case& c) {
    const Params params = c.params();
    FwSetup setup;
    if (c.has("band")) setup.band = c.integer("band");
    if (c.has("settle_wait")) setup.settle_wait = c.integer("settle_wait");
    if (c.has("fault")) setup.fault = fw_fault(c.text("fault"));
    if (c.has("slip_hz")) setup.slip_hz = c.number("slip_hz");
    if (c.has("start_after_us")) setup.start_after_s = c.number("start_after_us") * 1e-6;
    if (c.has("write")) {
        const auto values = c.numbers("write");
        if (values.size() != 2 || values[0] != std::floor(values[0]) || values[1] != std::floor(values[1]))
            throw CaseError(c.name() + ": write needs an address and a value");
        setup.write_only = true;
        setup.write_addr = static_cast<int>(values[0]);
        setup.write_value = static_cast<int>(values[1]);
    }
    const int expect = fw_code(c.text("expect"));
    c.finish();
    const FwRun run = run_fw(params, setup);
    Outcome outcome;
    outcome.misses = fw_misses(setup, expect, run);
    outcome.note = fw_code_name(run.code) + " after " + std::to_string(run.host_cycles) + " host cycles, " +
                   std::to_string(run.writes) + " writes";
    return outcome;
}

const std::map<std::string, std::function<Outcome(Case&)>> kScenarios = {
    {"bringup", bringup},
    {"coldstart", coldstart}, {"cal_fail", cal_fail}, {"divider_limit", divider_limit},
    {"acquire_timeout", acquire_timeout}, {"stuck", stuck}, {"ref_stop", ref_stop},
    {"slip", slip}, {"band_step", band_step}, {"window_sweep", window_sweep},
    {"corrector_settle", corrector_settle}, {"register_guard", register_guard},
    {"q_misread", q_misread}, {"q_random", q_random}};

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs("usage: logic_bench CASE...\n", stderr);
        return 2;
    }
    int failures = 0;
    for (int k = 1; k < argc; ++k) {
        const auto begun = std::chrono::steady_clock::now();
        std::string name = argv[k];
        try {
            Case c(argv[k]);
            name = c.name();
            const auto scenario = kScenarios.find(c.text("scenario"));
            if (scenario == kScenarios.end()) throw CaseError(std::string(argv[k]) + ": unknown scenario");
            const Outcome outcome = scenario->second(c);
            const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
            const std::string note = outcome.note.empty() ? "" : outcome.note + ", ";
            if (outcome.misses.empty()) {
                std::printf("case %s: pass (%s%.2f s)\n", name.c_str(), note.c_str(), seconds);
            } else {
                ++failures;
                std::printf("case %s: miss:", name.c_str());
                for (const auto& miss : outcome.misses) std::printf(" %s;", miss.c_str());
                std::printf(" (%s%.2f s)\n", note.c_str(), seconds);
            }
            std::fflush(stdout);
        } catch (const std::exception& error) {
            std::fprintf(stderr, "logic_bench: case %s: %s\n", name.c_str(), error.what());
            return 2;
        }
    }
    std::printf("failures = %d\ncases = %d\n", failures, argc - 1);
    return 0;
}
