// ----------------------------------------------------------------------------
// analysis.cpp      Loop gain, margins, operating points and noise
// ----------------------------------------------------------------------------
#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Output divider after the oscillator
constexpr double output_ratio = 2.0;

// Integration band of the jitter figure
constexpr double jitter_low = 1e4;
constexpr double jitter_high = 1e8;

double bisect_log(const std::function<bool(double)> &above, double low, double high) {
  for (int i = 0; i < 100; ++i) {
    double middle = std::sqrt(low * high);
    if (above(middle))
      low = middle;
    else
      high = middle;
  }
  return std::sqrt(low * high);
}

} // namespace

// ----------------------------------------------------------------------------
// Margins
// ----------------------------------------------------------------------------
Margins margins(const Response &open_loop) {
  Margins result;
  const double start = 1e2, stop = 1e10;
  const int steps = 800;
  auto gain_above_one = [&](double f) { return std::abs(open_loop(f)) > 1.0; };
  auto closed_above = [&](double f) {
    Complex g = open_loop(f);
    return std::abs(g / (1.0 + g)) > std::sqrt(0.5);
  };

  // Scan on a log grid for the first crossing of each
  double previous = start;
  bool found_crossover = false, found_bandwidth = false;
  if (!gain_above_one(start) || !closed_above(start))
    throw std::runtime_error("margins: loop gain below one at the lowest frequency");
  for (int i = 1; i <= steps && !(found_crossover && found_bandwidth); ++i) {
    double f = start * std::pow(stop / start, static_cast<double>(i) / steps);
    if (!found_crossover && !gain_above_one(f)) {
      result.crossover_hz = bisect_log(gain_above_one, previous, f);
      found_crossover = true;
    }
    if (!found_bandwidth && !closed_above(f)) {
      result.bandwidth_hz = bisect_log(closed_above, previous, f);
      found_bandwidth = true;
    }
    previous = f;
  }
  if (!found_crossover || !found_bandwidth)
    throw std::runtime_error("margins: no crossover below 10 GHz");

  double phase = std::arg(open_loop(result.crossover_hz));
  if (phase > 0.0)
    phase -= 2.0 * pi;
  result.phase_margin_deg = 180.0 + phase * 180.0 / pi;
  return result;
}

// ----------------------------------------------------------------------------
// Loop gain
// ----------------------------------------------------------------------------
LoopGain::LoopGain(const Params &p)
    : params_(p), filter_(filter_state_space(p), true), oscillator_(p) {}

double LoopGain::delay(Mode mode) const {
  double period = 1.0 / params_.fref;
  return params_.pfd_delay_s + (mode == Mode::inphase ? 0.5 : 0.25) * period;
}

double LoopGain::pump_current(double temperature) const {
  PumpSet pump = pumps_at(params_, temperature);
  return 0.25 * (pump.up1 + pump.dn1 + pump.up2 + pump.dn2);
}

Complex LoopGain::vd_per_amp(double frequency) const {
  return filter_.response(Complex(0.0, 2.0 * pi * frequency), {1.0, -1.0});
}

// G = Icp Zd Kvco / (N s) exp(-s delay), with Zd the VD per ampere pumped into
// VCP and out of VCN
Response LoopGain::open_loop(const OperatingPoint &point) const {
  double icp = pump_current(point.temperature);
  double kvco = oscillator_.kvco(point.code, point.vd, point.temperature);
  double tau = delay(point.mode);
  double divide = params_.divide;
  return [this, icp, kvco, tau, divide](double f) {
    Complex s(0.0, 2.0 * pi * f);
    return icp * vd_per_amp(f) * kvco / (divide * s) * std::exp(-s * tau);
  };
}

// ----------------------------------------------------------------------------
// Operating points
// ----------------------------------------------------------------------------
double target_frequency(const Params &p) { return p.fref * p.divide; }

// The code nearest the target at each table temperature, and a neighbour
// of it when that neighbour holds the target inside the drift window there,
// because a drift band step can move the loop onto it.
std::vector<std::pair<int, double>> choosable_codes(const Params &p,
                                                    const Oscillator &oscillator) {
  std::vector<std::pair<int, double>> codes;
  double target = target_frequency(p);
  double low = p.vco_vd.front(), high = p.vco_vd.back();
  for (double temp : p.vco_temps) {
    int nearest = oscillator.nearest_code(target, temp);
    for (int code = nearest - 1; code <= nearest + 1; ++code) {
      if (code < 0 || code >= band_codes)
        continue;
      bool reach = oscillator.frequency(code, low, temp) <= target &&
                   oscillator.frequency(code, high, temp) >= target;
      if (code == nearest || reach)
        codes.emplace_back(code, temp);
    }
  }
  return codes;
}

void keep_lower(Extreme &best, double value, const OperatingPoint &point) {
  if (value < best.value) {
    best.value = value;
    best.point = point;
  }
}

void keep_higher(Extreme &best, double value, const OperatingPoint &point) {
  if (value > best.value) {
    best.value = value;
    best.point = point;
  }
}

Sweep sweep_operating_points(const Params &p) {
  LoopGain loop(p);
  Sweep sweep;
  sweep.codes = choosable_codes(p, loop.oscillator());
  sweep.bandwidth_min.value = INFINITY;
  sweep.bandwidth_max.value = -INFINITY;
  sweep.margin_min.value = INFINITY;

  const int vd_points = 15;
  double low = p.vco_vd.front(), high = p.vco_vd.back();
  for (const auto &[code, temp] : sweep.codes)
    for (int i = 0; i < vd_points; ++i)
      for (Mode mode : {Mode::inphase, Mode::differential}) {
        OperatingPoint point{code, temp, low + (high - low) * i / (vd_points - 1), mode};
        Margins m = margins(loop.open_loop(point));
        keep_lower(sweep.bandwidth_min, m.bandwidth_hz, point);
        keep_higher(sweep.bandwidth_max, m.bandwidth_hz, point);
        keep_lower(sweep.margin_min, m.phase_margin_deg, point);
      }
  return sweep;
}

// ----------------------------------------------------------------------------
// Noise
// ----------------------------------------------------------------------------
double integrate_power_law(const std::vector<double> &frequency, const std::vector<double> &psd,
                           double low, double high) {
  double total = 0.0;
  for (std::size_t i = 0; i + 1 < frequency.size(); ++i) {
    double f1 = std::max(frequency[i], low), f2 = std::min(frequency[i + 1], high);
    if (f2 <= f1)
      continue;
    double s1 = interpolate_log(frequency, psd, f1), s2 = interpolate_log(frequency, psd, f2);
    if (s1 <= 0.0 || s2 <= 0.0) {
      total += 0.5 * (s1 + s2) * (f2 - f1);
      continue;
    }
    double ratio = f2 / f1;
    double slope = std::log(s2 / s1) / std::log(ratio);
    if (std::fabs(slope + 1.0) < 1e-9)
      total += s1 * f1 * std::log(ratio);
    else
      total += s1 * f1 / (slope + 1.0) * (std::pow(ratio, slope + 1.0) - 1.0);
  }
  return total;
}

double interpolate_log(const std::vector<double> &x, const std::vector<double> &y, double at) {
  if (at <= x.front())
    return y.front();
  if (at >= x.back())
    return y.back();
  std::size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
  double weight = std::log(at / x[i]) / std::log(x[i + 1] / x[i]);
  if (y[i] <= 0.0 || y[i + 1] <= 0.0)
    return y[i] + weight * (y[i + 1] - y[i]);
  return std::exp(std::log(y[i]) + weight * std::log(y[i + 1] / y[i]));
}

double lock_vd(const Oscillator &oscillator, int code, double temperature, double target) {
  double low = -1.0, high = 1.0;
  for (int i = 0; i < 100; ++i) {
    double middle = 0.5 * (low + high);
    if (oscillator.frequency(code, middle, temperature) < target)
      low = middle;
    else
      high = middle;
  }
  return 0.5 * (low + high);
}

NoiseResult phase_noise(const Params &p) {
  LoopGain loop(p);
  NoiseResult result;
  double target = target_frequency(p);
  result.code = loop.oscillator().nearest_code(target, p.temp);
  result.vd = lock_vd(loop.oscillator(), result.code, p.temp, target);
  double kvco = loop.oscillator().kvco(result.code, result.vd, p.temp);
  Response gain = loop.open_loop({result.code, p.temp, result.vd, Mode::differential});

  // Phase at the 3.2 GHz output is half the oscillator's, a quarter in power
  const double scale = 1.0 / (output_ratio * output_ratio);
  const int per_decade = 40;
  int points = static_cast<int>(std::lround(std::log10(jitter_high / jitter_low) * per_decade));
  std::vector<double> offsets, totals;
  for (int i = 0; i <= points; ++i) {
    double f = jitter_low * std::pow(10.0, static_cast<double>(i) / per_decade);
    Complex g = gain(f);
    double high_pass = std::norm(1.0 / (1.0 + g));
    double low_pass = std::norm(g / (1.0 + g));
    double vd_to_phase = kvco * kvco / (f * f);
    double timing_to_phase = std::pow(2.0 * pi * target, 2);

    NoiseRow row{};
    row.offset = f;
    row.vco = 2.0 * std::pow(10.0, interpolate_log(p.noise_freq, p.noise_vco_dbc, f) / 10.0) *
              high_pass * scale;
    row.pump = vd_to_phase * interpolate_log(p.noise_freq, p.noise_vd_cp, f) * high_pass * scale;
    row.filter = vd_to_phase * interpolate_log(p.noise_freq, p.noise_vd_lf, f) * high_pass * scale;
    row.bias = vd_to_phase * interpolate_log(p.noise_freq, p.noise_vd_bias, f) * high_pass * scale;
    row.reference =
        timing_to_phase * interpolate_log(p.noise_freq, p.noise_ref_s2hz, f) * low_pass * scale;
    row.divider =
        timing_to_phase * interpolate_log(p.noise_freq, p.noise_div_s2hz, f) * low_pass * scale;
    row.total = row.vco + row.pump + row.filter + row.bias + row.reference + row.divider;
    result.rows.push_back(row);
    offsets.push_back(f);
    totals.push_back(row.total);
  }

  double variance = integrate_power_law(offsets, totals, jitter_low, jitter_high);
  result.jitter_s = std::sqrt(variance) / (2.0 * pi * target / output_ratio);
  return result;
}

} // namespace model
