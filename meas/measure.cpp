// ----------------------------------------------------------------------------
// measure.cpp      Measures on piecewise-linear traces
// ----------------------------------------------------------------------------
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;

// Fewest samples a period of the analysed frequency in a window
constexpr int samples_per_period = 2;

// Output at 3.2 GHz is the 6.4 GHz oscillator divided by two
constexpr double divide_by_two_db = 6.02;

void check_window(const Trace &trace, double t0, double t1, double periods) {
  if (!(t1 > t0))
    throw Error(trace.name + ": empty window");
  if (t0 < trace.start() || t1 > trace.stop())
    throw Error(trace.name + ": window " + format(t0) + " to " + format(t1) +
                " is not inside the data (" + format(trace.start()) + " to " +
                format(trace.stop()) + ")");

  auto first = std::lower_bound(trace.time.begin(), trace.time.end(), t0);
  auto last = std::upper_bound(trace.time.begin(), trace.time.end(), t1);
  if ((last - first) < samples_per_period * periods)
    throw Error(trace.name + ": too few samples in the window (" +
                std::to_string(last - first) + ")");
}

// Visit every linear segment of the trace clipped to [t0, t1]
template <class Visit>
void for_each_segment(const Trace &trace, double t0, double t1, Visit visit) {
  const auto &time = trace.time;
  const auto &value = trace.value;
  std::size_t i = std::upper_bound(time.begin(), time.end(), t0) - time.begin();

  double ta = t0;
  double va = trace.at(t0);
  for (; i < time.size() && time[i] < t1; ++i) {
    visit(ta, va, time[i], value[i]);
    ta = time[i];
    va = value[i];
  }
  visit(ta, va, t1, trace.at(t1));
}

double mean(const std::vector<double> &values, std::size_t first, std::size_t last) {
  return std::accumulate(values.begin() + first, values.begin() + last, 0.0) / (last - first);
}

int sign(double x) { return (x > 0) - (x < 0); }

} // namespace

// ----------------------------------------------------------------------------
// Edges and frequency
// ----------------------------------------------------------------------------

// A rising edge lies where v[i-1] < level <= v[i], a falling edge where
// v[i-1] > level >= v[i], so a sample exactly on the level counts once.
std::vector<double> crossings(const Trace &trace, double level, Slope slope, double from,
                              double to) {
  std::vector<double> edges;
  const auto &t = trace.time;
  const auto &v = trace.value;

  for (std::size_t i = 1; i < t.size(); ++i) {
    bool rise = v[i - 1] < level && v[i] >= level;
    bool fall = v[i - 1] > level && v[i] <= level;
    if (!(slope == Slope::rise ? rise : fall))
      continue;
    double edge = t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]);
    if (edge >= from && edge <= to)
      edges.push_back(edge);
  }
  return edges;
}

double mean_frequency(const Trace &trace, double level, double from, double to) {
  auto edges = crossings(trace, level, Slope::rise, from, to);
  if (edges.size() < 2)
    throw Error(trace.name + ": fewer than two rising edges in the window");
  return (edges.size() - 1) / (edges.back() - edges.front());
}

// ----------------------------------------------------------------------------
// Integrals over a window
// ----------------------------------------------------------------------------
double integral(const Trace &trace, double t0, double t1) {
  double sum = 0;
  for_each_segment(trace, t0, t1, [&](double ta, double va, double tb, double vb) {
    sum += 0.5 * (va + vb) * (tb - ta);
  });
  return sum;
}

// Exact integral of v(t) exp(-jw(t - t0)) with v linear on each segment.
// Each segment is taken about its midpoint tm with half width h/2:
//   integral = exp(-jw(tm - t0)) * (vm h sinc(phi) - 2j s G),  phi = w h / 2
//   G = integral over 0..h/2 of tau sin(w tau) = (sin phi - phi cos phi) / w^2
// G uses its series below phi = 1e-3 to avoid cancellation on short steps.
std::complex<double> fourier_integral(const Trace &trace, double frequency, double t0,
                                      double t1) {
  const double w = 2 * pi * frequency;
  const std::complex<double> j(0, 1);
  std::complex<double> sum = 0;

  for_each_segment(trace, t0, t1, [&](double ta, double va, double tb, double vb) {
    double h = tb - ta;
    if (h <= 0)
      return;
    double tm = 0.5 * (ta + tb) - t0;
    double vm = 0.5 * (va + vb);
    double slope = (vb - va) / h;
    double phi = 0.5 * w * h;

    double sinc = phi < 1e-8 ? 1.0 : std::sin(phi) / phi;
    double half = 0.5 * h;
    double g = phi < 1e-3
                   ? half * half * (phi / 3 - phi * phi * phi / 30)
                   : (std::sin(phi) - phi * std::cos(phi)) / (w * w);

    sum += std::exp(-j * (w * tm)) * (vm * h * sinc - 2.0 * j * slope * g);
  });
  return sum;
}

Bin fourier_bin(const Trace &trace, double frequency, double from, int cycles) {
  if (!(frequency > 0) || cycles < 1)
    throw Error("dft needs a positive frequency and at least one cycle");
  double window = cycles / frequency;
  check_window(trace, from, from + window, cycles);

  auto coefficient = 2.0 / window * fourier_integral(trace, frequency, from, from + window);
  return {std::abs(coefficient), std::arg(coefficient)};
}

std::vector<double> period_charges(const Trace &trace, double period, double from, int cycles) {
  if (!(period > 0) || cycles < 1)
    throw Error("charge needs a positive period and at least one cycle");
  check_window(trace, from, from + cycles * period, cycles);

  std::vector<double> charges;
  for (int k = 0; k < cycles; ++k)
    charges.push_back(integral(trace, from + k * period, from + (k + 1) * period));
  return charges;
}

// ----------------------------------------------------------------------------
// Spur
// ----------------------------------------------------------------------------

// Narrow-band FM: a control tone of amplitude Vm at fm gives sidebands of
// Kvco Vm / (2 fm) at the oscillator, and 6.02 dB less after the divider.
double spur_dbc(double kvco, double amplitude, double frequency) {
  if (!(kvco > 0) || !(frequency > 0))
    throw Error("spur needs a positive Kvco and frequency");
  if (!(amplitude > 0))
    throw Error("spur amplitude at " + format(frequency) + " Hz is zero");
  return 20 * std::log10(kvco * amplitude / (2 * frequency)) - divide_by_two_db;
}

// ----------------------------------------------------------------------------
// Lock
// ----------------------------------------------------------------------------

// The window holds N reference periods centred on reference edges r0..r(N-1),
// from r0 - Tref/2 to rN - Tref/2, so a feedback edge up to half a period
// early or late is counted with its own reference edge.
LockCheck lock_check(const Trace &ref, const Trace &fb, double level, double from, int cycles) {
  if (cycles < 4)
    throw Error("lock needs at least four cycles");

  auto ref_all = crossings(ref, level, Slope::rise, ref.start(), ref.stop());
  auto fb_all = crossings(fb, level, Slope::rise, fb.start(), fb.stop());

  auto first = std::lower_bound(ref_all.begin(), ref_all.end(), from);
  if (ref_all.end() - first < cycles + 1)
    throw Error(ref.name + ": fewer than " + std::to_string(cycles + 1) +
                " rising edges after " + format(from));
  if (fb_all.empty())
    throw Error(fb.name + ": no rising edge");

  double period = (first[cycles] - first[0]) / cycles;
  double start = first[0] - period / 2;
  double stop = first[cycles] - period / 2;
  if (start < ref.start() || start < fb.start())
    throw Error("lock window starts at " + format(start) + ", before the data");

  auto in_window = [&](double t) { return t >= start && t < stop; };
  LockCheck check{};
  check.ref_edges = std::count_if(ref_all.begin(), ref_all.end(), in_window);
  check.fb_edges = std::count_if(fb_all.begin(), fb_all.end(), in_window);

  // nearest feedback edge, positive when it comes later
  for (int k = 0; k < cycles; ++k) {
    double edge = first[k];
    auto after = std::lower_bound(fb_all.begin(), fb_all.end(), edge);
    double error = after == fb_all.end() ? fb_all.back() - edge : *after - edge;
    if (after != fb_all.begin() && std::abs(*(after - 1) - edge) < std::abs(error))
      error = *(after - 1) - edge;
    check.ref_time.push_back(edge);
    check.phase_error.push_back(error);
  }

  std::size_t quarter = cycles / 4;
  check.error_first = mean(check.phase_error, 0, quarter);
  check.error_last = mean(check.phase_error, cycles - quarter, cycles);
  check.shrinks = std::abs(check.error_last) < std::abs(check.error_first);
  check.correction_sign = sign(check.error_first) * sign(check.error_first - check.error_last);
  return check;
}

// ----------------------------------------------------------------------------
// Lock rule
// ----------------------------------------------------------------------------

// The hump search starts where |e| first stops falling, so a hump of the
// closure's own sign is seen as well as an overshoot through zero.
LockVerdict judge_lock(const std::vector<Record> &records, double edge_difference,
                       const LockRule &rule) {
  if (!rule.bound || !(*rule.bound > 0))
    throw Error("the lock rule needs a positive bound");
  if (!rule.spread || !(*rule.spread >= 0))
    throw Error("the lock rule needs a spread bound of zero or more");
  if (rule.tail < 2)
    throw Error("the tail must hold at least two records");
  if (!(rule.period > 0))
    throw Error("the reference period must be positive");
  if (rule.c1_change && !std::isfinite(*rule.c1_change))
    throw Error("the C1 change is not a finite number");
  if (rule.c1_change && (!rule.c1_bound || !(*rule.c1_bound >= 0)))
    throw Error("a C1 change needs a C1 bound of zero or more");

  const std::size_t n = records.size();
  const std::size_t tail = rule.tail;
  if (n < tail + 2)
    throw Error("the lock rule needs at least " + std::to_string(tail + 2) + " records, got " +
                std::to_string(n));

  auto e = [&](std::size_t k) { return records[k].error; };
  auto size = [&](std::size_t k) { return std::abs(records[k].error); };
  LockVerdict verdict{};

  // slips
  for (std::size_t k = 1; k < n; ++k)
    if (std::abs(e(k) - e(k - 1)) > rule.period / 2)
      ++verdict.slip_count;
  verdict.slipped = edge_difference != 0 || verdict.slip_count > 0;

  // hump
  std::size_t turn = 0;
  while (turn + 1 < n && size(turn + 1) < size(turn))
    ++turn;
  std::size_t peak = turn;
  for (std::size_t k = turn + 1; k < n; ++k)
    if (size(k) > size(peak))
      peak = k;
  verdict.first_error = e(0);
  verdict.peak_error = e(peak);
  verdict.peak_time = records[peak].time - records[0].time;
  verdict.hump_inside = size(peak) < *rule.bound;

  // tail
  const std::size_t start = n - tail;
  std::size_t worst = start;
  double high = e(start);
  double low = e(start);
  for (std::size_t k = start; k < n; ++k) {
    high = std::max(high, e(k));
    low = std::min(low, e(k));
    if (size(k) > size(worst))
      worst = k;
  }
  verdict.tail_first = e(start);
  verdict.tail_last = e(n - 1);
  verdict.tail_spread = high - low;
  verdict.tail_worst = e(worst);
  verdict.tail_inside = size(worst) < *rule.bound;

  verdict.tail_falls = size(n - 1) < size(start) && size(worst) - size(start) <= *rule.spread;
  verdict.settled_judged = rule.c1_change.has_value();
  verdict.tail_settled = verdict.settled_judged && verdict.tail_spread <= *rule.spread &&
                         std::abs(*rule.c1_change) <= *rule.c1_bound;

  verdict.locked = !verdict.slipped && verdict.hump_inside && verdict.tail_inside &&
                   (verdict.tail_falls || verdict.tail_settled);
  return verdict;
}

} // namespace meas
