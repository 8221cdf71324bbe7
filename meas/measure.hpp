// ----------------------------------------------------------------------------
// measure.hpp      Edge, frequency, Fourier, charge, spur and lock measures
// ----------------------------------------------------------------------------
#pragma once

#include "wave.hpp"

#include <complex>
#include <optional>
#include <vector>

namespace meas {

enum class Slope { rise, fall };

// Fourier coefficient of one bin: v(t) ~ amplitude * cos(w (t - T0) + phase)
struct Bin {
  double amplitude;
  double phase;
};

struct LockCheck {
  int ref_edges;
  int fb_edges;
  std::vector<double> ref_time;
  std::vector<double> phase_error;
  double error_first;
  double error_last;
  bool shrinks;
  int correction_sign;
};

// Phase error at one reference edge, both in seconds
struct Record {
  double time;
  double error;
};

// Limits of the lock rule (s, V)
struct LockRule {
  std::optional<double> bound;
  std::optional<double> spread;
  int tail = 20;
  double period = 5e-9;
  std::optional<double> c1_change;
  std::optional<double> c1_bound;
};

struct LockVerdict {
  int slip_count;
  bool slipped;
  double first_error;
  double peak_error;
  double peak_time;
  double tail_first;
  double tail_last;
  double tail_spread;
  double tail_worst;
  bool hump_inside;
  bool tail_inside;
  bool tail_falls;
  bool settled_judged;
  bool tail_settled;
  bool locked;
};

// ----------------------------------------------------------------------------
// Edges and frequency
// ----------------------------------------------------------------------------
std::vector<double> crossings(const Trace &trace, double level, Slope slope, double from,
                              double to);
double mean_frequency(const Trace &trace, double level, double from, double to);

// ----------------------------------------------------------------------------
// Integrals over a window
// ----------------------------------------------------------------------------
double integral(const Trace &trace, double t0, double t1);
std::complex<double> fourier_integral(const Trace &trace, double frequency, double t0,
                                      double t1);
Bin fourier_bin(const Trace &trace, double frequency, double from, int cycles);
std::vector<double> period_charges(const Trace &trace, double period, double from, int cycles);

// ----------------------------------------------------------------------------
// Spur and lock
// ----------------------------------------------------------------------------
double spur_dbc(double kvco, double amplitude, double frequency);
LockCheck lock_check(const Trace &ref, const Trace &fb, double level, double from, int cycles);
LockVerdict judge_lock(const std::vector<Record> &records, double edge_difference,
                       const LockRule &rule);

} // namespace meas
