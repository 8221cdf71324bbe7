// ----------------------------------------------------------------------------
// filter.cpp      Differential loop filter and common-mode loop
// ----------------------------------------------------------------------------
#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace model {

namespace {

// (exp(x) - 1) / lambda and its integral, with series near x = 0
Complex gain_integral(Complex lambda, double h) {
  Complex x = lambda * h;
  if (std::abs(x) < 1e-3)
    return h * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0);
  return (std::exp(x) - 1.0) / lambda;
}

Complex gain_double_integral(Complex lambda, double h) {
  Complex x = lambda * h;
  if (std::abs(x) < 1e-3)
    return h * h * (0.5 + x / 6.0 + x * x / 24.0 + x * x * x / 120.0);
  return (gain_integral(lambda, h) - h) / lambda;
}

void add_conductance(Matrix &g, int i, int j, double resistance) {
  double c = 1.0 / resistance;
  g(i, i) += c;
  g(j, j) += c;
  g(i, j) -= c;
  g(j, i) -= c;
}

void add_capacitance(Matrix &c, int i, int j, double value) {
  c(i, i) += value;
  if (j >= 0) {
    c(j, j) += value;
    c(i, j) -= value;
    c(j, i) -= value;
  }
}

} // namespace

// ----------------------------------------------------------------------------
// Filter state space
// ----------------------------------------------------------------------------
StateSpace filter_state_space(const Params &p) {
  using namespace node;
  const int nodes = 8;
  Matrix c(nodes, nodes), g(nodes, nodes);

  // Line capacitances
  add_capacitance(c, pump_p, -1, p.filter_cline);
  add_capacitance(c, pump_n, -1, p.filter_cline);
  add_capacitance(c, pump_p, pump_n, p.filter_cdiff);
  add_capacitance(c, inner_p, -1, p.filter_ccm);
  add_capacitance(c, inner_n, -1, p.filter_ccm);
  add_capacitance(c, inner_p, inner_n, p.filter_c1);
  add_capacitance(c, pole_p, -1, p.filter_c3);
  add_capacitance(c, pole_n, -1, p.filter_c3);
  add_capacitance(c, vco_p, -1, p.filter_c4);
  add_capacitance(c, vco_n, -1, p.filter_c4);

  // Rz halves and pole sections
  add_conductance(g, pump_p, inner_p, p.filter_rz / 2.0);
  add_conductance(g, pump_n, inner_n, p.filter_rz / 2.0);
  add_conductance(g, pump_p, pole_p, p.filter_r3);
  add_conductance(g, pump_n, pole_n, p.filter_r3);
  add_conductance(g, pole_p, vco_p, p.filter_r4);
  add_conductance(g, pole_n, vco_n, p.filter_r4);

  // Node equations C v' = -G v + u - sink at both pump nodes
  Matrix rhs(nodes, nodes + 3);
  for (int i = 0; i < nodes; ++i)
    for (int j = 0; j < nodes; ++j)
      rhs(i, j) = -g(i, j);
  rhs(pump_p, nodes) = -1.0;
  rhs(pump_n, nodes) = -1.0;
  rhs(pump_p, nodes + 1) = 1.0;
  rhs(pump_n, nodes + 2) = 1.0;
  Matrix solved = solve(c, rhs);

  StateSpace system;
  system.a = Matrix(count, count);
  system.b = Matrix(count, 2);
  for (int i = 0; i < nodes; ++i) {
    for (int j = 0; j <= nodes; ++j)
      system.a(i, j) = solved(i, j);
    system.b(i, 0) = solved(i, nodes + 1);
    system.b(i, 1) = solved(i, nodes + 2);
  }

  // Common-mode amplifier, first order on the pump-side common mode
  system.a(sink, pump_p) = 0.5 * p.cmfb_gain / p.cmfb_tau_s;
  system.a(sink, pump_n) = 0.5 * p.cmfb_gain / p.cmfb_tau_s;
  system.a(sink, sink) = -1.0 / p.cmfb_tau_s;

  system.vd_row.assign(count, 0.0);
  system.vd_row[vco_p] = 1.0;
  system.vd_row[vco_n] = -1.0;
  return system;
}

std::vector<double> expm_step(const StateSpace &system, const std::vector<double> &x,
                              const std::vector<double> &u, double h) {
  const std::size_t n = system.a.rows;
  Matrix augmented(n + 1, n + 1);
  for (std::size_t i = 0; i < n; ++i) {
    for (std::size_t j = 0; j < n; ++j)
      augmented(i, j) = system.a(i, j) * h;
    double bu = 0.0;
    for (std::size_t k = 0; k < system.b.cols; ++k)
      bu += system.b(i, k) * u[k];
    augmented(i, n) = bu * h;
  }
  Matrix e = expm(augmented);
  std::vector<double> next(n, 0.0);
  for (std::size_t i = 0; i < n; ++i) {
    double sum = e(i, n);
    for (std::size_t j = 0; j < n; ++j)
      sum += e(i, j) * x[j];
    next[i] = sum;
  }
  return next;
}

// ----------------------------------------------------------------------------
// Modal form
// ----------------------------------------------------------------------------
Modal::Modal(const StateSpace &system, bool split_modes) {
  const std::size_t n = system.a.rows;
  Matrix a = system.a;
  Matrix transform = Matrix::identity(n);

  // The two lines are equal, so differential and common-mode parts are
  // exactly uncoupled. Split them before the eigensystem to keep equal
  // eigenvalues of the two halves from sharing an eigenvector.
  if (split_modes) {
    using namespace node;
    Matrix back(n, n);
    for (int k = 0; k < 4; ++k) {
      transform(k, k) = 1.0;
      transform(k + 4, k) = -1.0;
      transform(k, k + 4) = 1.0;
      transform(k + 4, k + 4) = 1.0;
      back(k, k) = 0.5;
      back(k, k + 4) = -0.5;
      back(k + 4, k) = 0.5;
      back(k + 4, k + 4) = 0.5;
    }
    back(sink, sink) = 1.0;
    a = back * (system.a * transform);
    double scale = norm_one(a);
    for (std::size_t i = 0; i < n; ++i)
      for (std::size_t j = 0; j < n; ++j) {
        bool cross = (i < 4) != (j < 4);
        if (!cross)
          continue;
        if (std::fabs(a(i, j)) > 1e-9 * scale)
          throw std::runtime_error("filter: lines are not symmetric");
        a(i, j) = 0.0;
      }
  }

  CMatrix vectors;
  eigensystem(a, lambda_, vectors);
  vectors_ = to_complex(transform) * vectors;
  inverse_ = inverse(vectors_);
  input_ = inverse_ * to_complex(system.b);
  output_.assign(n, 0.0);
  for (std::size_t j = 0; j < n; ++j)
    for (std::size_t i = 0; i < n; ++i)
      output_[j] += system.vd_row[i] * vectors_(i, j);
}

std::vector<Complex> Modal::to_modal(const std::vector<double> &x) const {
  std::vector<Complex> z(size(), 0.0);
  for (std::size_t i = 0; i < size(); ++i)
    for (std::size_t j = 0; j < size(); ++j)
      z[i] += inverse_(i, j) * x[j];
  return z;
}

std::vector<double> Modal::to_state(const std::vector<Complex> &z) const {
  std::vector<double> x(size(), 0.0);
  for (std::size_t i = 0; i < size(); ++i) {
    Complex sum = 0.0;
    for (std::size_t j = 0; j < size(); ++j)
      sum += vectors_(i, j) * z[j];
    x[i] = sum.real();
  }
  return x;
}

std::vector<Complex> Modal::drive(const std::vector<double> &u) const {
  std::vector<Complex> d(size(), 0.0);
  for (std::size_t i = 0; i < size(); ++i)
    for (std::size_t k = 0; k < u.size(); ++k)
      d[i] += input_(i, k) * u[k];
  return d;
}

void Modal::step(std::vector<Complex> &z, const std::vector<Complex> &drive, double h) const {
  for (std::size_t i = 0; i < size(); ++i)
    z[i] = std::exp(lambda_[i] * h) * z[i] + gain_integral(lambda_[i], h) * drive[i];
}

double Modal::vd(const std::vector<Complex> &z) const {
  Complex sum = 0.0;
  for (std::size_t i = 0; i < size(); ++i)
    sum += output_[i] * z[i];
  return sum.real();
}

double Modal::vd_after(const std::vector<Complex> &z, const std::vector<Complex> &drive,
                       double h) const {
  Complex sum = 0.0;
  for (std::size_t i = 0; i < size(); ++i)
    sum += output_[i] *
           (std::exp(lambda_[i] * h) * z[i] + gain_integral(lambda_[i], h) * drive[i]);
  return sum.real();
}

double Modal::vd_integral(const std::vector<Complex> &z, const std::vector<Complex> &drive,
                          double h) const {
  Complex sum = 0.0;
  for (std::size_t i = 0; i < size(); ++i)
    sum += output_[i] * (gain_integral(lambda_[i], h) * z[i] +
                         gain_double_integral(lambda_[i], h) * drive[i]);
  return sum.real();
}

Modal::Span Modal::span(const std::vector<Complex> &z, const std::vector<Complex> &drive,
                        double h, std::vector<Complex> *z_out) const {
  Complex end = 0.0, integral = 0.0;
  if (z_out)
    z_out->resize(size());
  for (std::size_t i = 0; i < size(); ++i) {
    Complex lambda = lambda_[i];
    Complex x = lambda * h;
    Complex e, g, q;
    if (std::abs(x) < 1e-3) {
      e = 1.0 + x * (1.0 + x / 2.0 + x * x / 6.0);
      g = h * (1.0 + x / 2.0 + x * x / 6.0 + x * x * x / 24.0);
      q = h * h * (0.5 + x / 6.0 + x * x / 24.0 + x * x * x / 120.0);
    } else {
      e = lambda.imag() == 0.0 ? Complex(std::exp(x.real())) : std::exp(x);
      g = (e - 1.0) / lambda;
      q = (g - h) / lambda;
    }
    Complex next = e * z[i] + g * drive[i];
    end += output_[i] * next;
    integral += output_[i] * (g * z[i] + q * drive[i]);
    if (z_out)
      (*z_out)[i] = next;
  }
  return {end.real(), integral.real()};
}

Complex Modal::response(Complex s, const std::vector<double> &u) const {
  std::vector<Complex> d = drive(u);
  Complex sum = 0.0;
  for (std::size_t i = 0; i < size(); ++i)
    sum += output_[i] * d[i] / (s - lambda_[i]);
  return sum;
}

} // namespace model
