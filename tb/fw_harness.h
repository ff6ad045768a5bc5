// The bring-up code in fw/ on the Verilated controller's register port, inside the loop model.
#pragma once

#include <array>
#include <string>
#include <vector>

#include "loop.h"
#include "params.h"

namespace copwcl {

enum class FwFault {
    None,
    NoReference,   // the reference is stopped before reset and returns after the call
    StopAtLock,    // the reference stops at the first status read that shows locked
    SlipAtLock     // the oscillator is held slip_hz away at the first status read that shows locked
};

struct FwSetup {
    bool write_only = false;      // call copwcl_write(write_addr, write_value) instead of copwcl_start
    int write_addr = 0, write_value = 0;
    int band = -1;                // -1 runs the search
    int settle_wait = 0;          // 0 keeps SETTLE_WAIT
    FwFault fault = FwFault::None;
    double slip_hz = 0;
    double start_after_s = 200e-9;  // from reset release to the call
};

struct FwRun {
    int code = -1;
    int writes = 0;                           // bus writes made by the code under test
    long host_cycles = 0;                     // clk_host cycles from the call to its return
    std::array<int, 16> before{}, after{};    // every address just before the call, and 2 us after it returns
    ControllerOutputs outputs_before, outputs_after;
    bool corrector_settled = false;
};

FwFault fw_fault(const std::string& name);   // throws std::invalid_argument on an unknown name
int fw_code(const std::string& name);        // the same
std::string fw_code_name(int code);

FwRun run_fw(const Params& params, const FwSetup& setup);

// What the run must show for the expected code: the code itself and the registers read back.
std::vector<std::string> fw_misses(const FwSetup& setup, int expect, const FwRun& run);

}  // namespace copwcl
