// ----------------------------------------------------------------------------
// loop.hpp      Event-driven phase-domain loop
// ----------------------------------------------------------------------------
#pragma once

#include "controller.hpp"
#include "filter.hpp"
#include "params.hpp"
#include "plant.hpp"

#include <deque>
#include <functional>
#include <limits>
#include <vector>

namespace model {

// Phase error of one reference edge at PFD 1, feedback late positive
struct PairRecord {
  double time;
  double error;
  double vd;
};

class Loop {
public:
  Loop(const Params &p, Controller *controller);

  // ----------------------------------------------------------------------------
  // Set-up and run
  // ----------------------------------------------------------------------------
  void run_until(double stop);
  void schedule(double time, std::function<void(Loop &)> action);

  // Control lines, driven directly when no controller is attached
  void drive_lines(const ControlLines &lines);
  const ControlLines &lines() const { return lines_; }

  // Differential voltage on every node of both lines, common mode at VDD/2
  void set_vd(double vd);

  // Places the next divider rising edge at time, at the present frequency
  void align_divider(double time);

  std::function<double(double)> temperature;
  std::function<void(const PairRecord &)> on_pair;
  std::function<void(Loop &)> on_clock;

  Oscillator oscillator;
  bool pumps_blocked = false;

  // ----------------------------------------------------------------------------
  // Observation
  // ----------------------------------------------------------------------------
  double time() const { return time_; }
  double vd() const;
  double frequency() const;
  double phase_cycles() const { return phase_; }
  bool comparator_high() const { return inputs_.cmp_hi; }
  bool comparator_low() const { return inputs_.cmp_lo; }
  Controller *controller() { return controller_; }
  const Params &params() const { return params_; }
  double reference_period() const { return period_; }

private:
  struct Pfd {
    bool up = false;
    bool dn = false;
    double reset_at = std::numeric_limits<double>::infinity();
  };
  struct PumpChange {
    double time;
    int pfd;
    bool up_side;
    bool on;
  };
  struct Action {
    double time;
    std::function<void(Loop &)> run;
  };

  double phase_gain(double h, std::vector<Complex> *z_out, double *vd_end = nullptr) const;
  void advance(double h);
  void update_currents();
  void apply_lines(const ControlLines &next);
  void evaluate_controller(bool clk);

  void reference_edge(bool rising);
  void divider_edge();
  void pfd_edge(int index, bool reference_side);
  void pfd_reset(int index);
  void start_divider(double first_toggle);

  const Params &params_;
  Controller *controller_;
  Modal filter_;

  double period_;
  double time_ = 0.0;
  double phase_ = 0.0;

  std::vector<Complex> state_;
  std::vector<Complex> drive_;
  std::vector<Complex> scratch_;
  std::vector<double> currents_{0.0, 0.0};
  bool held_ = true;

  // reference and logic clock
  long half_periods_ = 0;
  bool clk_ = false;

  // divider, one toggle every divide/2 cycles
  bool divider_running_ = false;
  bool release_pending_ = false;
  bool div_ = false;
  double next_toggle_ = 0.0;

  Pfd pfd_[2];
  bool pump_up_[2] = {false, false};
  bool pump_dn_[2] = {false, false};
  std::deque<PumpChange> changes_;

  ControlLines lines_;
  ControllerInputs inputs_;
  double comparator_at_ = std::numeric_limits<double>::infinity();
  bool strobe_seen_ = false;

  std::vector<Action> actions_;

  double pending_ref_ = -1.0;
  double pending_vd_ = 0.0;
  double last_div_ = -1.0;
};

} // namespace model
