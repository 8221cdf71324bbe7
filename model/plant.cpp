// ----------------------------------------------------------------------------
// plant.cpp      Oscillator, pump and comparator tables
// ----------------------------------------------------------------------------
#include "plant.hpp"

#include <cmath>
#include <cstdlib>

namespace model {

namespace {

// Bracketing pair and weight of the upper one, straight beyond the ends
void bracket(const std::vector<double> &x, double at, std::size_t &low, double &weight) {
  std::size_t n = x.size();
  low = 0;
  while (low + 2 < n && at > x[low + 1])
    ++low;
  weight = (at - x[low]) / (x[low + 1] - x[low]);
}

} // namespace

// ----------------------------------------------------------------------------
// Spline
// ----------------------------------------------------------------------------
Spline::Spline(const std::vector<double> &x, const std::vector<double> &y)
    : x_(x), y_(y), m_(x.size(), 0.0) {
  std::size_t n = x.size();
  if (n < 3)
    return;

  // Second derivatives, natural ends, tridiagonal sweep
  std::vector<double> diagonal(n, 1.0), upper(n, 0.0), right(n, 0.0);
  for (std::size_t i = 1; i + 1 < n; ++i) {
    double h0 = x[i] - x[i - 1], h1 = x[i + 1] - x[i];
    double lower = h0 / 6.0;
    diagonal[i] = (h0 + h1) / 3.0;
    upper[i] = h1 / 6.0;
    right[i] = (y[i + 1] - y[i]) / h1 - (y[i] - y[i - 1]) / h0;
    double factor = lower / diagonal[i - 1];
    diagonal[i] -= factor * upper[i - 1];
    right[i] -= factor * right[i - 1];
  }
  for (std::size_t i = n - 2; i >= 1; --i)
    m_[i] = (right[i] - upper[i] * m_[i + 1]) / diagonal[i];
}

double Spline::value(double at) const {
  if (at <= x_.front())
    return y_.front() + slope(x_.front()) * (at - x_.front());
  if (at >= x_.back())
    return y_.back() + slope(x_.back()) * (at - x_.back());
  std::size_t i;
  double weight;
  bracket(x_, at, i, weight);
  double h = x_[i + 1] - x_[i];
  double a = 1.0 - weight, b = weight;
  return a * y_[i] + b * y_[i + 1] +
         ((a * a * a - a) * m_[i] + (b * b * b - b) * m_[i + 1]) * h * h / 6.0;
}

double Spline::slope(double at) const {
  double clamped = std::fmin(std::fmax(at, x_.front()), x_.back());
  std::size_t i;
  double weight;
  bracket(x_, clamped, i, weight);
  double h = x_[i + 1] - x_[i];
  double a = 1.0 - weight, b = weight;
  return (y_[i + 1] - y_[i]) / h +
         (-(3.0 * a * a - 1.0) * m_[i] + (3.0 * b * b - 1.0) * m_[i + 1]) * h / 6.0;
}

// ----------------------------------------------------------------------------
// Oscillator
// ----------------------------------------------------------------------------
Oscillator::Oscillator(const Params &p) : temps_(p.vco_temps) {
  for (const auto &table : p.vco_f) {
    std::vector<Spline> codes;
    for (const auto &row : table)
      codes.emplace_back(p.vco_vd, row);
    splines_.push_back(codes);
  }
}

double Oscillator::frequency(int code, double vd, double temperature) const {
  std::size_t low;
  double weight;
  bracket(temps_, temperature, low, weight);
  double f0 = splines_[low][code].value(vd);
  double f1 = splines_[low + 1][code].value(vd);
  return f0 + weight * (f1 - f0) + shift_hz;
}

double Oscillator::kvco(int code, double vd, double temperature) const {
  std::size_t low;
  double weight;
  bracket(temps_, temperature, low, weight);
  double k0 = splines_[low][code].slope(vd);
  double k1 = splines_[low + 1][code].slope(vd);
  return k0 + weight * (k1 - k0);
}

int Oscillator::nearest_code(double target_hz, double temperature) const {
  int best = 0;
  for (int code = 1; code < band_codes; ++code)
    if (std::fabs(frequency(code, 0.0, temperature) - target_hz) <
        std::fabs(frequency(best, 0.0, temperature) - target_hz))
      best = code;
  return best;
}

// ----------------------------------------------------------------------------
// Temperature tables
// ----------------------------------------------------------------------------
double at_temperature(const std::vector<double> &temps, const std::vector<double> &values,
                      double temperature) {
  std::size_t low;
  double weight;
  bracket(temps, temperature, low, weight);
  return values[low] + weight * (values[low + 1] - values[low]);
}

PumpSet pumps_at(const Params &p, double temperature) {
  std::size_t low;
  double weight;
  bracket(p.vco_temps, temperature, low, weight);
  const PumpSet &a = p.pumps[low], &b = p.pumps[low + 1];
  return {a.up1 + weight * (b.up1 - a.up1), a.dn1 + weight * (b.dn1 - a.dn1),
          a.up2 + weight * (b.up2 - a.up2), a.dn2 + weight * (b.dn2 - a.dn2)};
}

} // namespace model
