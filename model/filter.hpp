// ----------------------------------------------------------------------------
// filter.hpp      Differential loop filter and common-mode loop
// ----------------------------------------------------------------------------
#pragma once

#include "linalg.hpp"
#include "params.hpp"

#include <vector>

namespace model {

// x' = A x + B u, with one output row for VD at the oscillator
struct StateSpace {
  Matrix a;
  Matrix b;
  std::vector<double> vd_row;
};

// ----------------------------------------------------------------------------
// Full filter
// ----------------------------------------------------------------------------
// State order: pump node, inner node, first pole node, oscillator node of VCP,
// the same four of VCN, then the common-mode feedback's sink current. Inputs
// are the pump currents into VCP and into VCN. Voltages are from VDD/2.
namespace node {
constexpr int pump_p = 0, inner_p = 1, pole_p = 2, vco_p = 3;
constexpr int pump_n = 4, inner_n = 5, pole_n = 6, vco_n = 7;
constexpr int sink = 8;
constexpr int count = 9;
} // namespace node

StateSpace filter_state_space(const Params &p);

// Exact step x(h) = exp(A h) x + integral of exp(A s) ds B u, from one
// augmented exponential. A is singular (C1 has no path to ground), so the
// input term cannot be written with an inverse of A.
std::vector<double> expm_step(const StateSpace &system, const std::vector<double> &x,
                              const std::vector<double> &u, double h);

// ----------------------------------------------------------------------------
// Modal form
// ----------------------------------------------------------------------------
// The same system in its eigenbasis, so that a step of any length costs one
// exponential a mode.
class Modal {
public:
  Modal() = default;
  explicit Modal(const StateSpace &system, bool split_modes = false);

  std::size_t size() const { return lambda_.size(); }
  const std::vector<Complex> &eigenvalues() const { return lambda_; }

  std::vector<Complex> to_modal(const std::vector<double> &x) const;
  std::vector<double> to_state(const std::vector<Complex> &z) const;

  // Input vector in modal coordinates for pump currents u
  std::vector<Complex> drive(const std::vector<double> &u) const;

  void step(std::vector<Complex> &z, const std::vector<Complex> &drive, double h) const;
  double vd(const std::vector<Complex> &z) const;
  double vd_after(const std::vector<Complex> &z, const std::vector<Complex> &drive,
                  double h) const;
  double vd_integral(const std::vector<Complex> &z, const std::vector<Complex> &drive,
                     double h) const;

  // VD at the end and VD integrated over a step of h, with the state after
  // it when z_out is given, from one exponential a mode
  struct Span {
    double vd_end;
    double vd_integral;
  };
  Span span(const std::vector<Complex> &z, const std::vector<Complex> &drive, double h,
            std::vector<Complex> *z_out) const;

  // VD per unit of input u at s
  Complex response(Complex s, const std::vector<double> &u) const;

private:
  std::vector<Complex> lambda_;
  CMatrix vectors_;
  CMatrix inverse_;
  CMatrix input_;
  std::vector<Complex> output_;
};

} // namespace model
