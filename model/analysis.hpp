// ----------------------------------------------------------------------------
// analysis.hpp      Loop gain, margins, operating points and noise
// ----------------------------------------------------------------------------
#pragma once

#include "filter.hpp"
#include "params.hpp"
#include "plant.hpp"

#include <functional>
#include <string>
#include <vector>

namespace model {

using Response = std::function<Complex(double frequency)>;

struct Margins {
  double crossover_hz = 0;
  double phase_margin_deg = 0;
  double bandwidth_hz = 0;
};

// Crossover and margin of an open-loop gain, and the -3 dB point of its
// closed loop G / (1 + G). Throws when either cannot be found.
Margins margins(const Response &open_loop);

// ----------------------------------------------------------------------------
// Loop gain of the model
// ----------------------------------------------------------------------------
enum class Mode { inphase, differential };

struct OperatingPoint {
  int code = 0;
  double temperature = 0;
  double vd = 0;
  Mode mode = Mode::differential;
};

class LoopGain {
public:
  explicit LoopGain(const Params &p);

  // Sampling delay of the phase detectors plus their own delay
  double delay(Mode mode) const;
  double pump_current(double temperature) const;
  Response open_loop(const OperatingPoint &point) const;
  Complex vd_per_amp(double frequency) const;

  const Oscillator &oscillator() const { return oscillator_; }

private:
  const Params &params_;
  Modal filter_;
  Oscillator oscillator_;
};

// ----------------------------------------------------------------------------
// Operating points the band search can reach
// ----------------------------------------------------------------------------
struct Extreme {
  double value = 0;
  OperatingPoint point;
};

struct Sweep {
  Extreme bandwidth_min, bandwidth_max, margin_min;
  std::vector<std::pair<int, double>> codes; // code, table temperature
};

double target_frequency(const Params &p);
std::vector<std::pair<int, double>> choosable_codes(const Params &p, const Oscillator &oscillator);
Sweep sweep_operating_points(const Params &p);

// Keeps the worse of two values, in either order
void keep_lower(Extreme &best, double value, const OperatingPoint &point);
void keep_higher(Extreme &best, double value, const OperatingPoint &point);

// ----------------------------------------------------------------------------
// Noise
// ----------------------------------------------------------------------------
struct NoiseRow {
  double offset;
  double vco, pump, filter, bias, reference, divider, total; // rad^2/Hz at the output
};

struct NoiseResult {
  std::vector<NoiseRow> rows;
  double jitter_s = 0;
  int code = 0;
  double vd = 0;
};

// Integral of a sampled PSD, each segment taken as a power law
double integrate_power_law(const std::vector<double> &frequency, const std::vector<double> &psd,
                           double low, double high);
double interpolate_log(const std::vector<double> &x, const std::vector<double> &y, double at);
double lock_vd(const Oscillator &oscillator, int code, double temperature, double target);
NoiseResult phase_noise(const Params &p);

} // namespace model
