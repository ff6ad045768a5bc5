#include "controller.h"

#include "Vcopwcl_ctrl.h"
#include "verilated.h"

namespace copwcl {

VerilatedController::VerilatedController()
    : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vcopwcl_ctrl>(context_.get())) {}

VerilatedController::~VerilatedController() { top_->final(); }

ControllerOutputs VerilatedController::eval(const ControllerInputs& in) {
    top_->rst_n = in.rst_n;
    top_->clk_ref = in.clk_ref;
    top_->div = in.div;
    top_->q = in.q & 3;
    top_->wide = in.wide;
    top_->clk_host = in.clk_host;
    top_->sel = in.sel;
    top_->we = in.we;
    top_->addr = in.addr & 15;
    top_->wdata = in.wdata & 255;
    top_->eval();

    ControllerOutputs out;
    out.rdata = top_->rdata;
    out.band = top_->band;
    out.bias_en = top_->bias_en;
    out.vco_en = top_->vco_en;
    out.creg_en = top_->creg_en;
    out.cp_en = top_->cp_en;
    out.lf_preset = top_->lf_preset;
    out.div_rst_n = top_->div_rst_n;
    out.pw_en = top_->pw_en;
    out.locked = top_->locked;
    out.lol = top_->lol;
    out.settled = top_->settled;
    out.cal_fail = top_->cal_fail;
    return out;
}

}  // namespace copwcl
