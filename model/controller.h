// The Verilated copwcl_ctrl behind the loop's controller interface.
#pragma once

#include <memory>

#include "loop.h"

class VerilatedContext;
class Vcopwcl_ctrl;

namespace copwcl {

class VerilatedController : public Controller {
  public:
    VerilatedController();
    ~VerilatedController() override;
    ControllerOutputs eval(const ControllerInputs& in) override;

  private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vcopwcl_ctrl> top_;
};

}  // namespace copwcl
