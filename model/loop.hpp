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

  // Differential voltage on every node of both lines, with the common mode
  // from VDD/2 and the sink current of the common-mode feedback
  void set_vd(double vd, double common = 0.0, double sink = 0.0);

  // Places the next divider rising edge at time, at the present frequency
  void align_divider(double time);

  // Delays every reference edge due at or after from. Only one delay can be
  // set, and it must stay under half a reference period when negative.
  void delay_reference(double from, double delay);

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
  void load_vd(double vd, double common = 0.0, double sink = 0.0);
  double preset_vd() const { return lines_.vd_code * params_.preset_step_v; }
  void evaluate_controller(bool clk);

  void reference_edge(bool rising);
  void divider_edge();
  void pfd_edge(int index, bool reference_side);
  void pfd_reset(int index);
  void start_divider(double first_toggle);
  double reference_time(long half_period) const;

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
  long delayed_from_ = std::numeric_limits<long>::max();
  double reference_delay_ = 0.0;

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
