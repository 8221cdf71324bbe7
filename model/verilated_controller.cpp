// ----------------------------------------------------------------------------
// verilated_controller.cpp      amidrift_ctrl under Verilator
// ----------------------------------------------------------------------------
#include "controller.hpp"

#ifdef AMIDRIFT_VERILATED

#include "Vamidrift_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

class VerilatedController : public Controller {
public:
  VerilatedController() : context_(new VerilatedContext), top_(new Vamidrift_ctrl(context_.get())) {
    top_->clk = 0;
    top_->rst_n = 0;
    top_->fb_clk = 0;
    top_->cmp_hi = 0;
    top_->cmp_lo = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->reg_we = 0;
    top_->eval();
  }

  ~VerilatedController() override { top_->final(); }

  void evaluate(bool clk, const ControllerInputs &inputs) override {
    bool rising = clk && !top_->clk;
    top_->fb_clk = inputs.fb_clk;
    top_->cmp_hi = inputs.cmp_hi;
    top_->cmp_lo = inputs.cmp_lo;
    if (rising && pending_) {
      top_->reg_addr = address_;
      top_->reg_wdata = data_;
      top_->reg_we = 1;
      top_->eval();
    }
    top_->clk = clk;
    top_->eval();
    if (rising && pending_) {
      pending_ = false;
      top_->reg_we = 0;
      top_->eval();
    }
  }

  void reset(bool asserted) override {
    top_->rst_n = asserted ? 0 : 1;
    top_->eval();
  }

  ControlLines lines() const override {
    ControlLines out;
    out.band = top_->band;
    out.inphase = top_->inphase;
    out.cp_en = top_->cp_en;
    out.preset = top_->preset;
    out.vd_code = (top_->vd_code & 8) ? top_->vd_code - 16 : top_->vd_code;
    out.div_rst_n = top_->div_rst_n;
    out.strobe = top_->strobe;
    out.pfd_rst = top_->pfd_rst;
    out.lock = top_->lock;
    out.lol = top_->lol;
    out.drift_hi = top_->drift_hi;
    out.drift_lo = top_->drift_lo;
    out.cal_done = top_->cal_done;
    out.cal_fail = top_->cal_fail;
    return out;
  }

  void request_write(int address, int data) override {
    pending_ = true;
    address_ = address;
    data_ = data;
  }

  int read(int address) override {
    top_->reg_addr = address;
    top_->eval();
    return top_->reg_rdata;
  }

private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vamidrift_ctrl> top_;
  bool pending_ = false;
  int address_ = 0;
  int data_ = 0;
};

} // namespace

std::unique_ptr<Controller> make_verilated_controller() {
  return std::make_unique<VerilatedController>();
}

bool verilated_controller_built() { return true; }

} // namespace model

#else

namespace model {

std::unique_ptr<Controller> make_verilated_controller() { return nullptr; }
bool verilated_controller_built() { return false; }

} // namespace model

#endif
