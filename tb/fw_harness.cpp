#include "fw_harness.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "controller.h"
#include "copwcl_fw.h"
#include "runs.h"

namespace copwcl {

namespace {

constexpr double kHostPeriod = 20e-9;
constexpr double kRunOn = 2e-6;

struct HostBus {
    Loop& loop;
    const FwSetup& setup;
    bool counting = false, injected = false;
    int writes = 0;
};

// Bus cycles as the logic bench makes them: one host cycle to set up, the write taken on the next
// rising edge, a read sampled two edges after the address.
uint8_t bus_read(void* context, uint8_t addr) {
    auto& bus = *static_cast<HostBus*>(context);
    bus.loop.wait_host_edges(1);
    bus.loop.set_host_bus(true, false, addr, 0);
    bus.loop.wait_host_edges(2);
    const int value = bus.loop.outputs().rdata;
    bus.loop.set_host_bus(false, false, 0, 0);

    if (bus.counting && !bus.injected && addr == COPWCL_STATUS && (value & COPWCL_STATUS_LOCKED)) {
        if (bus.setup.fault == FwFault::StopAtLock) {
            bus.loop.stop_reference();
            bus.injected = true;
        } else if (bus.setup.fault == FwFault::SlipAtLock) {
            bus.loop.set_stuck_frequency(bus.loop.oscillator_hz() + bus.setup.slip_hz);
            bus.injected = true;
        }
    }
    return static_cast<uint8_t>(value);
}

void bus_write(void* context, uint8_t addr, uint8_t value) {
    auto& bus = *static_cast<HostBus*>(context);
    bus.loop.wait_host_edges(1);
    bus.loop.set_host_bus(true, true, addr, value);
    bus.loop.wait_host_edges(1);
    bus.loop.set_host_bus(false, false, 0, 0);
    if (bus.counting) ++bus.writes;
}

void bus_wait(void* context, uint32_t host_cycles) {
    auto& bus = *static_cast<HostBus*>(context);
    if (host_cycles > 0) bus.loop.wait_host_edges(static_cast<int>(host_cycles));
}

std::string hex(int value) {
    char text[8];
    std::snprintf(text, sizeof text, "0x%02X", value);
    return text;
}

}  // namespace

FwFault fw_fault(const std::string& name) {
    if (name == "none") return FwFault::None;
    if (name == "no_reference") return FwFault::NoReference;
    if (name == "stop_at_lock") return FwFault::StopAtLock;
    if (name == "slip_at_lock") return FwFault::SlipAtLock;
    throw std::invalid_argument("unknown fault " + name);
}

int fw_code(const std::string& name) {
    for (int code = COPWCL_OK; code <= COPWCL_NO_DEVICE; ++code)
        if (name == copwcl_result_name(code)) return code;
    throw std::invalid_argument("unknown result code " + name);
}

std::string fw_code_name(int code) { return copwcl_result_name(code); }

FwRun run_fw(const Params& params, const FwSetup& setup) {
    VerilatedController controller;
    Loop loop(params, controller);
    HostBus host{loop, setup};
    const copwcl_bus bus{&host, bus_read, bus_write, bus_wait};
    FwRun run;

    if (setup.fault == FwFault::NoReference) loop.stop_reference();
    loop.run_until(kResetRelease);
    loop.set_reset(true);
    loop.run_until(kResetRelease + setup.start_after_s);

    for (int addr = 0; addr < 16; ++addr) run.before[addr] = copwcl_read(&bus, static_cast<uint8_t>(addr));
    run.outputs_before = loop.outputs();

    // CODE UNDER TEST
    host.counting = true;
    const double called = loop.now();
    if (setup.write_only) {
        run.code = copwcl_write(&bus, static_cast<uint8_t>(setup.write_addr), static_cast<uint8_t>(setup.write_value));
    } else {
        copwcl_config config;
        copwcl_default_config(&config);
        config.band = setup.band;
        config.settle_wait = static_cast<uint8_t>(setup.settle_wait);
        run.code = copwcl_start(&bus, &config);
    }
    host.counting = false;
    run.writes = host.writes;
    run.host_cycles = std::lround((loop.now() - called) / kHostPeriod);

    // READ-BACK
    // A stopped reference returns first, so the outputs show what the registers left behind.
    if (setup.fault == FwFault::NoReference || setup.fault == FwFault::StopAtLock) loop.restore_reference();
    loop.run_until(loop.now() + kRunOn);
    for (int addr = 0; addr < 16; ++addr) run.after[addr] = copwcl_read(&bus, static_cast<uint8_t>(addr));
    run.outputs_after = loop.outputs();
    run.corrector_settled = loop.corrector_settled();
    return run;
}

std::vector<std::string> fw_misses(const FwSetup& setup, int expect, const FwRun& run) {
    std::vector<std::string> misses;
    auto check = [&misses](bool ok, const std::string& what) {
        if (!ok) misses.push_back(what);
    };
    const auto& out = run.outputs_after;
    const int status = run.after[COPWCL_STATUS];
    check(run.code == expect, "returned " + fw_code_name(run.code) + ", expected " + fw_code_name(expect));

    if (expect == COPWCL_OK) {
        const int ctrl = COPWCL_CTRL_BIAS_EN | COPWCL_CTRL_VCO_EN | COPWCL_CTRL_CREG_EN | COPWCL_CTRL_PW_REQ |
                         (setup.band >= 0 ? COPWCL_CTRL_BAND_OVR : 0);
        check(run.after[COPWCL_CTRL] == ctrl, "CTRL reads " + hex(run.after[COPWCL_CTRL]) + ", not " + hex(ctrl));
        check((status & (COPWCL_STATUS_LOCKED | COPWCL_STATUS_SETTLED)) == (COPWCL_STATUS_LOCKED | COPWCL_STATUS_SETTLED),
              "STATUS " + hex(status) + " without locked and settled");
        check((status & (COPWCL_STATUS_LOL | COPWCL_STATUS_CAL_FAIL | COPWCL_STATUS_REF_LOST)) == 0,
              "STATUS " + hex(status) + " with lol, cal_fail or ref_lost");
        if (setup.band >= 0) check(run.after[COPWCL_RESULT] == setup.band, "RESULT is not the band given");
        check(out.bias_en && out.vco_en && out.creg_en && out.cp_en && out.pw_en && !out.lf_preset,
              "an enable low, or the preset on, after the start");
        check(run.corrector_settled, "the corrector has not settled");
    } else if (expect == COPWCL_BAD_ARGUMENT || expect == COPWCL_READ_ONLY) {
        check(run.writes == 0, std::to_string(run.writes) + " bus writes for a refused call");
        for (int addr = 0; addr < 16; ++addr)
            check(run.before[addr] == run.after[addr], "register " + hex(addr) + " moved from " + hex(run.before[addr]) +
                                                           " to " + hex(run.after[addr]));
        const auto& was = run.outputs_before;
        check(was.bias_en == out.bias_en && was.vco_en == out.vco_en && was.creg_en == out.creg_en &&
                  was.cp_en == out.cp_en && was.pw_en == out.pw_en && was.band == out.band,
              "an output moved after a refused call");
    } else {
        check(run.after[COPWCL_CTRL] == 0x00, "CTRL reads " + hex(run.after[COPWCL_CTRL]) + " after the error");
        check(run.after[COPWCL_BAND] == run.before[COPWCL_BAND], "BAND not restored");
        check(run.after[COPWCL_SETTLE_WAIT] == run.before[COPWCL_SETTLE_WAIT], "SETTLE_WAIT not restored");
        check(run.after[COPWCL_VDDR_WAIT] == run.before[COPWCL_VDDR_WAIT], "VDDR_WAIT moved");
        check((status & (COPWCL_STATUS_LOCKED | COPWCL_STATUS_SETTLED | COPWCL_STATUS_VDDR_OK)) == 0,
              "STATUS " + hex(status) + " with locked, settled or vddr_ok after the error");
        check(!out.bias_en && !out.vco_en && !out.creg_en && !out.cp_en && !out.pw_en,
              "an enable still high after the error");
    }
    return misses;
}

}  // namespace copwcl
