// ----------------------------------------------------------------------------
// plant.hpp      Oscillator, pump and comparator tables
// ----------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <vector>

namespace model {

// Natural cubic spline through the table's VD points, straight beyond them
class Spline {
public:
  Spline() = default;
  Spline(const std::vector<double> &x, const std::vector<double> &y);
  double value(double x) const;
  double slope(double x) const;

private:
  std::vector<double> x_, y_, m_;
};

// ----------------------------------------------------------------------------
// Oscillator
// ----------------------------------------------------------------------------
// f(code, VD, T): spline in VD, linear in T between the table temperatures.
// shift_hz moves every code, as a bench's stand-in for process or drift.
class Oscillator {
public:
  Oscillator() = default;
  explicit Oscillator(const Params &p);

  double frequency(int code, double vd, double temperature) const;
  double kvco(int code, double vd, double temperature) const;
  int nearest_code(double target_hz, double temperature) const;

  double shift_hz = 0.0;

private:
  std::vector<double> temps_;
  std::vector<std::vector<Spline>> splines_;
};

// Linear interpolation in temperature over the table temperatures
double at_temperature(const std::vector<double> &temps, const std::vector<double> &values,
                      double temperature);
PumpSet pumps_at(const Params &p, double temperature);

} // namespace model
