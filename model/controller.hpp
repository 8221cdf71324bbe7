// ----------------------------------------------------------------------------
// controller.hpp      Control lines and the controller behind them
// ----------------------------------------------------------------------------
#pragma once

#include <memory>
#include <string>

namespace model {

// Outputs of amidrift_ctrl that the loop acts on or a bench reads
struct ControlLines {
  int band = 3;
  bool inphase = true;
  bool cp_en = false;
  bool preset = true;
  int vd_code = 0; // preset level k, -8 to 7
  bool div_rst_n = false;
  bool strobe = false;
  bool pfd_rst = true;
  bool lock = false;
  bool lol = false;
  bool drift_hi = false;
  bool drift_lo = false;
  bool cal_done = false;
  bool cal_fail = false;
};

struct ControllerInputs {
  bool fb_clk = false;
  bool cmp_hi = false;
  bool cmp_lo = false;
};

class Controller {
public:
  virtual ~Controller() = default;

  // Evaluates with clk at level, after the inputs have been applied
  virtual void evaluate(bool clk, const ControllerInputs &inputs) = 0;
  virtual void reset(bool asserted) = 0;
  virtual ControlLines lines() const = 0;

  // Register bus, sampled at the next rising clk edge
  virtual void request_write(int address, int data) = 0;
  virtual int read(int address) = 0;
};

// The Verilated amidrift_ctrl, or null when the build has none
std::unique_ptr<Controller> make_verilated_controller();
bool verilated_controller_built();

} // namespace model
