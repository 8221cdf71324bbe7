// ----------------------------------------------------------------------------
// scenarios.hpp      Step runs, comparison, ramps and controller benches
// ----------------------------------------------------------------------------
#pragma once

#include "analysis.hpp"
#include "controller.hpp"
#include "loop.hpp"
#include "params.hpp"

#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace model {

// ----------------------------------------------------------------------------
// Phase step without the controller
// ----------------------------------------------------------------------------
struct StepOptions {
  int code = 3;
  double vd0 = 0;
  double phase0 = 0;
  double close = 20e-9;
  double switch_time = 320e-9;
  double stop = 1e-6;
};

std::vector<PairRecord> run_step(const Params &p, const StepOptions &options);
void write_records(const std::string &path, const std::vector<PairRecord> &records);
std::vector<PairRecord> read_records(const std::string &path);

// Window of the RMS part
constexpr double agreement_window = 150e-9;

// Larger of the RMS difference over the first 150 ns and the difference in
// the time to fall to 37 %, both in percent
struct Agreement {
  double rms_pct;
  double fall_time_pct;
  double agreement_pct;
};
Agreement agree(const std::vector<PairRecord> &model_run, const std::vector<PairRecord> &reference,
                double step);

// Times after the first record at which the error first changes sign, and
// at which |error| first falls to level. NaN when the run never gets there.
double sign_change_time(const std::vector<PairRecord> &records);
double fall_time(const std::vector<PairRecord> &records, double level);

// ----------------------------------------------------------------------------
// Reference step from the settled loop
// ----------------------------------------------------------------------------
struct RefStepOptions {
  int code = 3;
  double step = 500e-12;
  double hold = 50e-9;
  double after = 150e-9;
  std::optional<double> vd;
  Mode mode = Mode::differential;
};

struct RefStep {
  double vd = 0;
  double shift_hz = 0;
  double static_error = 0;
  double step_edge = 0;
  std::vector<PairRecord> before;
  std::vector<PairRecord> after;
};

RefStep run_refstep(const Params &p, const RefStepOptions &options);

// ----------------------------------------------------------------------------
// Loop around the controller
// ----------------------------------------------------------------------------
struct Watch {
  bool lock = false;
  bool lost = false;
  bool band_changed = false;
  bool drift = false;
  bool drift_hi = false;
  bool drift_lo = false;
  bool cal_fail = false;
  bool inphase_seen = false;
  double peak_vd = 0;
  int band = -1;
};

class Bench {
public:
  Bench(const Params &p, std::unique_ptr<Controller> controller);

  // Releases the reset and runs until the condition holds or time runs out
  void start();
  bool run_until(const std::function<bool(const ControlLines &)> &done, double limit);
  void run_for(double duration);
  void clear_watch();

  Loop &loop() { return *loop_; }
  const ControlLines &lines() const { return loop_->lines(); }
  double released_at() const { return released_at_; }
  Watch watch;
  std::function<void(Loop &)> hook;

private:
  std::function<bool(const ControlLines &)> condition;
  bool condition_met = false;
  std::unique_ptr<Controller> controller_;
  std::unique_ptr<Loop> loop_;
  double released_at_ = -1.0;
};

// ----------------------------------------------------------------------------
// Temperature ramps after calibration at either end
// ----------------------------------------------------------------------------
struct RampCase {
  std::string name;
  double start_temp, end_temp;
  int residual_sign;
  bool calibrated = false;
  bool held = false;
  int code = -1;
  double residual_hz = 0;
  double peak_vd = 0;
  std::string failure;
};

std::vector<RampCase> run_ramps(const Params &p);
void run_ramp(const Params &p, RampCase &ramp);

// ----------------------------------------------------------------------------
// Checks of the logic bench
// ----------------------------------------------------------------------------
struct Check {
  std::string name;
  bool passed;
  std::string detail;
};

// bias_settle is the time from the bias enable, released with rst_n, until
// the varactor biases have settled at the slowest crossing.
std::vector<Check> run_logic_checks(const Params &p, double bias_settle);

} // namespace model
