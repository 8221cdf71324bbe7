// ----------------------------------------------------------------------------
// loop.cpp      Event-driven phase-domain loop
// ----------------------------------------------------------------------------
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// VD step within one integration piece of the oscillator phase
constexpr double piece_vd = 2e-3;
constexpr int most_pieces = 64;

} // namespace

Loop::Loop(const Params &p, Controller *controller)
    : oscillator(p), params_(p), controller_(controller),
      filter_(filter_state_space(p), true), period_(1.0 / p.fref) {
  temperature = [t = p.temp](double) { return t; };
  state_.assign(filter_.size(), 0.0);
  drive_.assign(filter_.size(), 0.0);
  if (controller_)
    lines_ = controller_->lines();
  held_ = lines_.preset;
  if (held_)
    load_vd(preset_vd());
  half_periods_ = -1;
}

// ----------------------------------------------------------------------------
// Observation
// ----------------------------------------------------------------------------
double Loop::vd() const { return held_ ? preset_vd() : filter_.vd(state_); }

double Loop::frequency() const {
  return oscillator.frequency(lines_.band, vd(), temperature(time_));
}

// ----------------------------------------------------------------------------
// Set-up
// ----------------------------------------------------------------------------
void Loop::schedule(double time, std::function<void(Loop &)> action) {
  Action entry{time, std::move(action)};
  auto place = std::upper_bound(actions_.begin(), actions_.end(), entry,
                                [](const Action &a, const Action &b) { return a.time < b.time; });
  actions_.insert(place, std::move(entry));
}

void Loop::drive_lines(const ControlLines &lines) { apply_lines(lines); }

void Loop::set_vd(double vd, double common, double sink) {
  held_ = false;
  load_vd(vd, common, sink);
  update_currents();
}

void Loop::load_vd(double vd, double common, double sink) {
  std::vector<double> x(filter_.size(), 0.0);
  for (int k = 0; k < 4; ++k) {
    x[k] = common + 0.5 * vd;
    x[k + 4] = common - 0.5 * vd;
  }
  x[node::sink] = sink;
  state_ = filter_.to_modal(x);
}

void Loop::align_divider(double time) {
  if (release_pending_)
    start_divider(phase_ + 0.5 * params_.divide);
  if (!divider_running_)
    return;
  double rise = div_ ? next_toggle_ + 0.5 * params_.divide : next_toggle_;
  phase_ = rise - frequency() * (time - time_);
  if (div_) {
    div_ = false;
    next_toggle_ = rise;
  }
  while (phase_ < next_toggle_ - params_.divide)
    next_toggle_ -= params_.divide;
}

void Loop::delay_reference(double from, double delay) {
  if (delayed_from_ != std::numeric_limits<long>::max())
    throw std::runtime_error("loop: the reference is delayed once only");
  if (!(delay > -0.5 * period_) || !std::isfinite(delay))
    throw std::runtime_error("loop: a reference advance must stay under half a period");
  long first = static_cast<long>(std::ceil(from / (0.5 * period_) - 1e-9));
  first = std::max(first, half_periods_ + 1);
  if (first * 0.5 * period_ + std::min(delay, 0.0) < time_)
    throw std::runtime_error("loop: the delayed reference edge would lie in the past");
  delayed_from_ = first;
  reference_delay_ = delay;
}

double Loop::reference_time(long half_period) const {
  double nominal = half_period * 0.5 * period_;
  return half_period >= delayed_from_ ? nominal + reference_delay_ : nominal;
}

// ----------------------------------------------------------------------------
// Oscillator phase and filter between events
// ----------------------------------------------------------------------------
// The phase gain over h at constant pump currents. VD comes from the exact
// filter solution, and the interval is cut into pieces of at most 2 mV of
// VD change, each integrated at its exact mean VD.
double Loop::phase_gain(double h, std::vector<Complex> *z_out, double *vd_end) const {
  if (h <= 0.0) {
    if (z_out)
      *z_out = state_;
    if (vd_end)
      *vd_end = vd();
    return 0.0;
  }
  double temp = temperature(time_ + 0.5 * h);
  int code = lines_.band;
  if (held_) {
    if (vd_end)
      *vd_end = preset_vd();
    return oscillator.frequency(code, preset_vd(), temp) * h;
  }

  double vd_start = filter_.vd(state_);
  Modal::Span whole = filter_.span(state_, drive_, h, z_out);
  if (vd_end)
    *vd_end = whole.vd_end;
  int pieces = static_cast<int>(std::ceil(std::fabs(whole.vd_end - vd_start) / piece_vd));
  if (pieces <= 1)
    return oscillator.frequency(code, whole.vd_integral / h, temp) * h;

  pieces = std::min(pieces, most_pieces);
  std::vector<Complex> z = state_, next;
  double piece = h / pieces;
  double gain = 0.0;
  for (int i = 0; i < pieces; ++i) {
    Modal::Span part = filter_.span(z, drive_, piece, &next);
    gain += oscillator.frequency(code, part.vd_integral / piece, temp) * piece;
    z.swap(next);
  }
  return gain;
}

void Loop::advance(double h) {
  if (h <= 0.0)
    return;
  if (held_) {
    phase_ += phase_gain(h, nullptr);
  } else {
    phase_ += phase_gain(h, &scratch_);
    state_.swap(scratch_);
  }
  time_ += h;
}

// ----------------------------------------------------------------------------
// Pumps and control lines
// ----------------------------------------------------------------------------
void Loop::update_currents() {
  PumpSet pump = pumps_at(params_, temperature(time_));

  // Pump 2 has up and down swapped: PFD 2 up pulses its sink on VCN
  if (held_ || !lines_.cp_en || pumps_blocked) {
    currents_[0] = 0.0;
    currents_[1] = 0.0;
  } else {
    currents_[0] = (pump_up_[0] ? pump.up1 : 0.0) - (pump_dn_[0] ? pump.dn1 : 0.0);
    currents_[1] = (pump_dn_[1] ? pump.up2 : 0.0) - (pump_up_[1] ? pump.dn2 : 0.0);
  }
  drive_ = filter_.drive(currents_);
}

void Loop::apply_lines(const ControlLines &next) {
  ControlLines previous = lines_;
  lines_ = next;

  // The preset is taken as settled at once on every filter node, because
  // the controller waits a settling time after each new code.
  if (next.preset && (!previous.preset || next.vd_code != previous.vd_code)) {
    held_ = true;
    load_vd(preset_vd());
  } else if (!next.preset && previous.preset) {
    held_ = false;
  }

  // The release is taken again on the next falling reference edge.
  if (!next.div_rst_n) {
    divider_running_ = false;
    release_pending_ = false;
    div_ = false;
  } else if (!previous.div_rst_n || (!divider_running_ && !release_pending_)) {
    release_pending_ = true;
  }

  if (next.pfd_rst && !previous.pfd_rst) {
    pfd_reset(0);
    pfd_reset(1);
  }
  update_currents();
}

void Loop::evaluate_controller(bool clk) {
  if (controller_) {
    inputs_.fb_clk = div_;
    controller_->evaluate(clk, inputs_);
    ControlLines next = controller_->lines();
    apply_lines(next);
  }
  if (clk) {
    if (lines_.strobe && !strobe_seen_)
      comparator_at_ = time_ + period_;
    strobe_seen_ = lines_.strobe;
  }
}

// ----------------------------------------------------------------------------
// Phase detectors
// ----------------------------------------------------------------------------
void Loop::pfd_edge(int index, bool reference_side) {
  if (lines_.pfd_rst)
    return;
  Pfd &pfd = pfd_[index];
  if (pfd.reset_at < infinity)
    return;
  bool &flag = reference_side ? pfd.up : pfd.dn;
  if (flag)
    return;
  flag = true;
  changes_.push_back({time_ + params_.pfd_delay_s, index, reference_side, true});
  if (pfd.up && pfd.dn)
    pfd.reset_at = time_ + params_.pfd_reset_s;
}

void Loop::pfd_reset(int index) {
  Pfd &pfd = pfd_[index];
  double at = time_ + params_.pfd_delay_s;
  if (pfd.up)
    changes_.push_back({at, index, true, false});
  if (pfd.dn)
    changes_.push_back({at, index, false, false});
  pfd.up = false;
  pfd.dn = false;
  pfd.reset_at = infinity;
}

// ----------------------------------------------------------------------------
// Clock edges
// ----------------------------------------------------------------------------
void Loop::start_divider(double first_toggle) {
  release_pending_ = false;
  divider_running_ = true;
  div_ = false;
  next_toggle_ = first_toggle;
}

void Loop::reference_edge(bool rising) {
  if (rising) {
    pfd_edge(0, true);
    if (lines_.inphase)
      pfd_edge(1, true);

    if (on_pair) {
      if (last_div_ >= 0.0 && time_ - last_div_ < 0.5 * period_) {
        on_pair({time_, last_div_ - time_, vd()});
        last_div_ = -1.0;
        pending_ref_ = -1.0;
      } else {
        pending_ref_ = time_;
        pending_vd_ = vd();
      }
    }

    clk_ = !clk_;
    evaluate_controller(clk_);
    if (clk_ && on_clock)
      on_clock(*this);
  } else {
    // first rising edge on the second 800 MHz edge after the release
    if (release_pending_) {
      double fast_period = 0.25 * params_.divide;
      start_divider(fast_period * (std::floor(phase_ / fast_period) + 2.0));
    }
    if (!lines_.inphase)
      pfd_edge(1, true);
  }
}

void Loop::divider_edge() {
  div_ = !div_;
  next_toggle_ += 0.5 * params_.divide;

  if (div_) {
    pfd_edge(0, false);
    if (lines_.inphase)
      pfd_edge(1, false);

    if (on_pair) {
      if (pending_ref_ >= 0.0 && time_ - pending_ref_ < 0.5 * period_) {
        on_pair({pending_ref_, time_ - pending_ref_, pending_vd_});
        pending_ref_ = -1.0;
        last_div_ = -1.0;
      } else {
        pending_ref_ = -1.0;
        last_div_ = time_;
      }
    }
  } else if (!lines_.inphase) {
    pfd_edge(1, false);
  }
  evaluate_controller(clk_);
}

// ----------------------------------------------------------------------------
// Event loop
// ----------------------------------------------------------------------------
void Loop::run_until(double stop) {
  while (time_ < stop) {
    double next_half = reference_time(half_periods_ + 1);
    double next = std::min(stop, next_half);
    if (!changes_.empty())
      next = std::min(next, changes_.front().time);
    next = std::min({next, pfd_[0].reset_at, pfd_[1].reset_at, comparator_at_});
    if (!actions_.empty())
      next = std::min(next, actions_.front().time);
    double h = std::max(next - time_, 0.0);

    // Divider edge inside the interval
    if (divider_running_) {
      std::vector<Complex> &z = scratch_;
      z = state_;
      double gain = h > 0.0 ? phase_gain(h, held_ ? nullptr : &z) : 0.0;
      if (phase_ + gain >= next_toggle_) {
        double f = frequency();
        double tau = std::clamp((next_toggle_ - phase_) / f, 0.0, h);
        for (int i = 0; i < 6; ++i) {
          double vd_tau = 0.0;
          double error = phase_ + phase_gain(tau, nullptr, &vd_tau) - next_toggle_;
          double f_tau = oscillator.frequency(lines_.band, vd_tau, temperature(time_ + tau));
          double correction = error / f_tau;
          tau = std::clamp(tau - correction, 0.0, h);
          if (std::fabs(correction) < 1e-16)
            break;
        }
        advance(tau);
        phase_ = next_toggle_;
        divider_edge();
        continue;
      }
      phase_ += gain;
      if (!held_)
        state_.swap(z);
      time_ = next;
    } else {
      advance(h);
      time_ = next;
    }

    // Events due now, in a fixed order
    while (!actions_.empty() && actions_.front().time <= time_) {
      auto run = std::move(actions_.front().run);
      actions_.erase(actions_.begin());
      run(*this);
    }
    bool changed = false;
    while (!changes_.empty() && changes_.front().time <= time_) {
      const PumpChange &change = changes_.front();
      (change.up_side ? pump_up_ : pump_dn_)[change.pfd] = change.on;
      changes_.pop_front();
      changed = true;
    }
    if (changed)
      update_currents();
    for (int i = 0; i < 2; ++i)
      if (pfd_[i].reset_at <= time_)
        pfd_reset(i);
    if (comparator_at_ <= time_) {
      double temp = temperature(time_);
      double level = vd();
      inputs_.cmp_hi = level > at_temperature(params_.vco_temps, params_.cmp_hi, temp);
      inputs_.cmp_lo = level < at_temperature(params_.vco_temps, params_.cmp_lo, temp);
      comparator_at_ = infinity;
    }
    if (next_half <= time_) {
      ++half_periods_;
      reference_edge(half_periods_ % 2 == 0);
    }
  }
}

} // namespace model
