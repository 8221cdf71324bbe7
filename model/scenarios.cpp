// ----------------------------------------------------------------------------
// scenarios.cpp      Step runs, comparison, ramps and controller benches
// ----------------------------------------------------------------------------
#include "scenarios.hpp"

#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

// Time limits of the controller runs
constexpr double calibration_limit = 600e-6;
constexpr double lock_limit = 300e-6;
constexpr double ramp_time = 1e-3;
constexpr double ramp_settle = 10e-6;

// STATE register and the code of the search count state
constexpr int state_address = 3;
constexpr int search_count_state = 3;

// One band-search count at the oscillator
double count_hz(const Params &p) { return p.divide * p.fref / 2048.0; }

double first_edge_after(double time, double period) { return std::ceil(time / period) * period; }

} // namespace

// ----------------------------------------------------------------------------
// Phase step
// ----------------------------------------------------------------------------
std::vector<PairRecord> run_step(const Params &p, const StepOptions &options) {
  if (options.code < 0 || options.code >= band_codes)
    throw std::runtime_error("step: band code out of range");
  if (!(options.stop > options.close))
    throw std::runtime_error("step: stop must follow close");

  Loop loop(p, nullptr);
  double period = loop.reference_period();
  std::vector<PairRecord> records;

  // Lines held until closure
  ControlLines lines;
  lines.band = options.code;
  lines.inphase = true;
  lines.cp_en = false;
  lines.preset = false;
  lines.div_rst_n = true;
  lines.pfd_rst = true;
  loop.drive_lines(lines);
  loop.set_vd(options.vd0);

  // The first pair after closure sets the step. For an early divider the
  // release waits until after the reference edge before that pair.
  double first_ref = first_edge_after(options.close + std::max(0.0, -options.phase0), period);
  double release = std::max(options.close, first_ref - 0.5 * period);
  loop.align_divider(first_ref + options.phase0);
  loop.on_pair = [&records, first_ref](const PairRecord &record) {
    if (record.time >= first_ref - 1e-15)
      records.push_back(record);
  };

  loop.schedule(release, [](Loop &l) {
    ControlLines next = l.lines();
    next.pfd_rst = false;
    next.cp_en = true;
    l.drive_lines(next);
  });

  // Pumps held off for two reference periods around the mode change
  if (options.switch_time < options.stop) {
    loop.schedule(options.switch_time - period, [](Loop &l) {
      ControlLines next = l.lines();
      next.cp_en = false;
      l.drive_lines(next);
    });
    loop.schedule(options.switch_time, [](Loop &l) {
      ControlLines next = l.lines();
      next.inphase = false;
      l.drive_lines(next);
    });
    loop.schedule(options.switch_time + period, [](Loop &l) {
      ControlLines next = l.lines();
      next.cp_en = true;
      l.drive_lines(next);
    });
  }

  loop.run_until(options.stop);
  return records;
}

void write_records(const std::string &path, const std::vector<PairRecord> &records) {
  std::ofstream file(path);
  if (!file)
    throw std::runtime_error(path + ": cannot write");
  file << "# time phase_error_s vd_v\n";
  char line[128];
  for (const auto &record : records) {
    std::snprintf(line, sizeof line, "%.12e %.6e %.6e\n", record.time, record.error, record.vd);
    file << line;
  }
  if (!file)
    throw std::runtime_error(path + ": write failed");
}

std::vector<PairRecord> read_records(const std::string &path) {
  std::ifstream file(path);
  if (!file)
    throw std::runtime_error(path + ": cannot open");
  std::vector<PairRecord> records;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    auto hash = line.find('#');
    if (hash != std::string::npos)
      line.erase(hash);
    std::istringstream words(line);
    std::string first;
    if (!(words >> first))
      continue;
    if (number == 1 && first == "time")
      continue;
    PairRecord record{};
    std::istringstream all(line);
    std::string extra;
    if (!(all >> record.time >> record.error >> record.vd) || (all >> extra) ||
        !std::isfinite(record.time) || !std::isfinite(record.error))
      throw std::runtime_error(path + ":" + std::to_string(number) + ": garbled record");
    if (!records.empty() && !(record.time > records.back().time))
      throw std::runtime_error(path + ":" + std::to_string(number) + ": time does not rise");
    records.push_back(record);
  }
  if (records.size() < 2)
    throw std::runtime_error(path + ": fewer than two records");
  return records;
}

// ----------------------------------------------------------------------------
// Agreement of two step responses
// ----------------------------------------------------------------------------
namespace {

double error_at(const std::vector<PairRecord> &records, double relative) {
  double t = records.front().time + relative;
  if (t <= records.front().time)
    return records.front().error;
  if (t >= records.back().time)
    throw std::runtime_error("agree: a run ends before the comparison window");
  auto after = std::upper_bound(records.begin(), records.end(), t,
                                [](double value, const PairRecord &r) { return value < r.time; });
  auto before = after - 1;
  double weight = (t - before->time) / (after->time - before->time);
  return before->error + weight * (after->error - before->error);
}

double fall_time_or_throw(const std::vector<PairRecord> &records, double level) {
  double t = fall_time(records, level);
  if (std::isnan(t))
    throw std::runtime_error("agree: the error never falls to 37 % of the step");
  return t;
}

} // namespace

double fall_time(const std::vector<PairRecord> &records, double level) {
  for (std::size_t i = 1; i < records.size(); ++i) {
    double a = std::fabs(records[i - 1].error), b = std::fabs(records[i].error);
    if (b <= level) {
      double weight = a > b ? (a - level) / (a - b) : 1.0;
      weight = std::clamp(weight, 0.0, 1.0);
      double t = records[i - 1].time + weight * (records[i].time - records[i - 1].time);
      return t - records.front().time;
    }
  }
  return std::numeric_limits<double>::quiet_NaN();
}

double sign_change_time(const std::vector<PairRecord> &records) {
  if (records.empty() || records.front().error == 0.0)
    return std::numeric_limits<double>::quiet_NaN();
  double sign = records.front().error > 0.0 ? 1.0 : -1.0;
  for (std::size_t i = 1; i < records.size(); ++i) {
    double a = sign * records[i - 1].error, b = sign * records[i].error;
    if (b <= 0.0) {
      double weight = a / (a - b);
      double t = records[i - 1].time + weight * (records[i].time - records[i - 1].time);
      return t - records.front().time;
    }
  }
  return std::numeric_limits<double>::quiet_NaN();
}

Agreement agree(const std::vector<PairRecord> &model_run, const std::vector<PairRecord> &reference,
                double step) {
  if (!(std::fabs(step) > 0.0))
    throw std::runtime_error("agree: step must not be zero");
  // RMS difference at the reference's own edges
  double sum = 0.0;
  int count = 0;
  for (const auto &record : reference) {
    double relative = record.time - reference.front().time;
    if (relative > agreement_window)
      break;
    double difference = error_at(model_run, relative) - record.error;
    sum += difference * difference;
    ++count;
  }
  if (count < 5)
    throw std::runtime_error("agree: fewer than five reference records in the window");

  Agreement result;
  result.rms_pct = 100.0 * std::sqrt(sum / count) / std::fabs(step);
  double level = 0.37 * std::fabs(step);
  double t_model = fall_time_or_throw(model_run, level);
  double t_reference = fall_time_or_throw(reference, level);
  if (!(t_reference > 0.0))
    throw std::runtime_error("agree: reference error starts below 37 % of the step");
  result.fall_time_pct = 100.0 * std::fabs(t_model - t_reference) / t_reference;
  result.agreement_pct = std::max(result.rms_pct, result.fall_time_pct);
  return result;
}

// ----------------------------------------------------------------------------
// Reference step
// ----------------------------------------------------------------------------
RefStep run_refstep(const Params &p, const RefStepOptions &options) {
  if (options.code < 0 || options.code >= band_codes)
    throw std::runtime_error("refstep: band code out of range");
  if (!(options.hold > 0.0) || !std::isfinite(options.hold))
    throw std::runtime_error("refstep: hold must be positive");
  if (!(options.after > 0.0) || !std::isfinite(options.after))
    throw std::runtime_error("refstep: after must be positive");
  if (options.after < agreement_window)
    throw std::runtime_error("refstep: after must cover the 150 ns agreement window");
  double period = 1.0 / p.fref;
  if (!(std::fabs(options.step) > 0.0) || !(std::fabs(options.step) < 0.5 * period))
    throw std::runtime_error("refstep: the step must be non-zero and under half a period");

  Loop loop(p, nullptr);
  RefStep result;
  double target = target_frequency(p);
  int code = options.code;

  // Lock VD, or the oscillator moved to lock at the given VD
  if (options.vd) {
    result.vd = *options.vd;
    result.shift_hz = target - loop.oscillator.frequency(code, result.vd, p.temp);
    loop.oscillator.shift_hz = result.shift_hz;
  } else {
    result.vd = lock_vd(loop.oscillator, code, p.temp, target);
    bool reached = std::fabs(loop.oscillator.frequency(code, result.vd, p.temp) - target) < 1.0;
    if (!reached || result.vd < p.vco_vd.front() || result.vd > p.vco_vd.back())
      throw std::runtime_error("refstep: code " + std::to_string(code) +
                               " does not reach 6.4 GHz inside the oscillator table, give --vd");
  }

  // Static error and common-mode point of the pumps
  // Both PFDs see the same error e. The side raising VD (up1, dn2) is on for
  // e + reset and the side lowering it (dn1, up2) for the reset alone, or the
  // other way round for an early divider, and the two charges must cancel.
  PumpSet pump = pumps_at(p, p.temp);
  double raising = pump.up1 + pump.dn2, lowering = pump.dn1 + pump.up2;
  double reset = p.pfd_reset_s;
  double error = reset * (lowering - raising) / std::min(raising, lowering);
  double up_time = reset + std::max(error, 0.0), dn_time = reset + std::max(-error, 0.0);
  double charge_p = pump.up1 * up_time - pump.dn1 * dn_time;
  double charge_n = pump.up2 * dn_time - pump.dn2 * up_time;
  double sink = 0.5 * (charge_p + charge_n) * p.fref;
  result.static_error = error;

  // Settled lines, PFDs released between the first two reference edges
  ControlLines lines;
  lines.band = code;
  lines.inphase = options.mode == Mode::inphase;
  lines.cp_en = true;
  lines.preset = false;
  lines.div_rst_n = true;
  lines.pfd_rst = true;
  loop.drive_lines(lines);
  loop.set_vd(result.vd, sink / p.cmfb_gain, sink);
  double release = 0.75 * period;
  loop.align_divider(period + error);
  loop.schedule(release, [](Loop &l) {
    ControlLines next = l.lines();
    next.pfd_rst = false;
    l.drive_lines(next);
  });

  // The delay starts on a rising edge, so PFD 1 sees the step first.
  result.step_edge = period * std::ceil((period + options.hold) / period - 1e-9);
  loop.delay_reference(result.step_edge, options.step);

  // The loop records the pairs of PFD 1 alone (ref and div).
  std::vector<PairRecord> records;
  loop.on_pair = [&records, release](const PairRecord &record) {
    if (record.time > release)
      records.push_back(record);
  };

  // One period past the window end, so that agree can interpolate there
  double first_delayed = result.step_edge + options.step;
  loop.run_until(first_delayed + options.after + 1.5 * period);

  for (const auto &record : records)
    (record.time > result.step_edge - 0.5 * period ? result.after : result.before)
        .push_back(record);
  if (result.before.empty() || result.after.empty())
    throw std::runtime_error("refstep: no compared pair on one side of the step");
  return result;
}

// ----------------------------------------------------------------------------
// Bench around the controller
// ----------------------------------------------------------------------------
Bench::Bench(const Params &p, std::unique_ptr<Controller> controller)
    : controller_(std::move(controller)) {
  if (!controller_)
    throw std::runtime_error("the Verilated controller is not built into this binary");
  controller_->reset(true);
  loop_ = std::make_unique<Loop>(p, controller_.get());
  watch.band = loop_->lines().band;
  loop_->on_clock = [this](Loop &l) {
    const ControlLines &lines = l.lines();
    if (lines.lock)
      watch.lock = true;
    if ((watch.lock && !lines.lock) || lines.lol)
      watch.lost = true;
    if (lines.band != watch.band)
      watch.band_changed = true;
    watch.drift_hi = watch.drift_hi || lines.drift_hi;
    watch.drift_lo = watch.drift_lo || lines.drift_lo;
    watch.drift = watch.drift_hi || watch.drift_lo;
    watch.cal_fail = watch.cal_fail || lines.cal_fail;
    watch.inphase_seen = watch.inphase_seen || lines.inphase;
    watch.peak_vd = std::max(watch.peak_vd, std::fabs(l.vd()));
    if (hook)
      hook(l);
    if (condition && condition(lines))
      condition_met = true;
  };
}

void Bench::start() {
  loop_->schedule(loop_->time() + 50e-9, [this](Loop &l) {
    l.controller()->reset(false);
    released_at_ = l.time();
  });
}

bool Bench::run_until(const std::function<bool(const ControlLines &)> &done, double limit) {
  condition = done;
  condition_met = done(lines());
  double stop = loop_->time() + limit;
  while (!condition_met && loop_->time() < stop)
    loop_->run_until(std::min(stop, loop_->time() + 100e-9));
  condition = nullptr;
  return condition_met;
}

void Bench::run_for(double duration) { loop_->run_until(loop_->time() + duration); }

void Bench::clear_watch() {
  watch = Watch();
  watch.band = lines().band;
  watch.lock = lines().lock;
}

// ----------------------------------------------------------------------------
// Temperature ramps
// ----------------------------------------------------------------------------
namespace {

bool locked_differential(const ControlLines &l) { return l.lock && !l.inphase && l.cp_en; }

// Band step next to code on the side of the residual
double band_step(const Oscillator &oscillator, int code, int sign, double temperature) {
  int neighbour = sign > 0 ? code + 1 : code - 1;
  if (neighbour < 0 || neighbour >= band_codes)
    neighbour = sign > 0 ? code - 1 : code + 1;
  return std::fabs(oscillator.frequency(code, 0.0, temperature) -
                   oscillator.frequency(neighbour, 0.0, temperature));
}

} // namespace

void run_ramp(const Params &p, RampCase &ramp) {
  Bench bench(p, make_verilated_controller());
  Loop &loop = bench.loop();
  double target = target_frequency(p);
  loop.temperature = [t = ramp.start_temp](double) { return t; };

  // Calibration, then the residual forced before the loop closes
  bool forced = false;
  bench.hook = [&](Loop &l) {
    if (forced || !l.lines().cal_done)
      return;
    forced = true;
    int code = l.lines().band;
    double step = band_step(l.oscillator, code, ramp.residual_sign, ramp.start_temp);
    ramp.code = code;
    ramp.residual_hz = ramp.residual_sign * (0.5 * step + count_hz(p));
    double raw = l.oscillator.frequency(code, 0.0, ramp.start_temp) - l.oscillator.shift_hz;
    l.oscillator.shift_hz = target + ramp.residual_hz - raw;
  };
  bench.start();
  if (!bench.run_until([](const ControlLines &l) { return l.cal_done || l.cal_fail; },
                       calibration_limit) ||
      bench.lines().cal_fail) {
    ramp.failure = "calibration did not finish";
    return;
  }
  ramp.calibrated = true;
  if (!bench.run_until(locked_differential, lock_limit)) {
    ramp.failure = "no lock in differential mode";
    return;
  }
  bench.run_for(ramp_settle);

  // Linear ramp to the other end
  double begin = loop.time();
  double from = ramp.start_temp, to = ramp.end_temp;
  loop.temperature = [begin, from, to](double t) {
    double x = std::clamp((t - begin) / ramp_time, 0.0, 1.0);
    return from + (to - from) * x;
  };
  bench.clear_watch();
  bench.run_for(ramp_time + ramp_settle);

  ramp.peak_vd = bench.watch.peak_vd;
  ramp.held = !bench.watch.lost && !bench.watch.band_changed && !bench.watch.drift &&
              !bench.watch.cal_fail && locked_differential(bench.lines());
  if (!ramp.held)
    ramp.failure = std::string(bench.watch.lost ? "lock lost " : "") +
                   (bench.watch.band_changed ? "band changed " : "") +
                   (bench.watch.drift ? "drift flag " : "") +
                   (bench.watch.cal_fail ? "cal_fail " : "");
}

std::vector<RampCase> run_ramps(const Params &p) {
  std::vector<RampCase> cases = {
      {"cold_plus", -40.0, 105.0, +1, false, false, -1, 0.0, 0.0, ""},
      {"cold_minus", -40.0, 105.0, -1, false, false, -1, 0.0, 0.0, ""},
      {"hot_plus", 105.0, -40.0, +1, false, false, -1, 0.0, 0.0, ""},
      {"hot_minus", 105.0, -40.0, -1, false, false, -1, 0.0, 0.0, ""},
  };
  for (auto &ramp : cases)
    run_ramp(p, ramp);
  return cases;
}

// ----------------------------------------------------------------------------
// Logic bench checks
// ----------------------------------------------------------------------------
namespace {

struct Session {
  Bench bench;
  double target;
  double temperature;

  explicit Session(const Params &p)
      : bench(p, make_verilated_controller()), target(target_frequency(p)),
        temperature(p.temp) {}

  double f0(int code) {
    Oscillator &o = bench.loop().oscillator;
    return o.frequency(code, 0.0, temperature);
  }

  // Moves every code so that code sits offset from the target at VD = 0
  void place(int code, double offset) {
    Oscillator &o = bench.loop().oscillator;
    double raw = f0(code) - o.shift_hz;
    o.shift_hz = target + offset - raw;
  }

  bool calibrate() {
    bench.start();
    return bench.run_until([](const ControlLines &l) { return l.cal_done || l.cal_fail; },
                           calibration_limit) &&
           bench.lines().cal_done && !bench.lines().cal_fail;
  }

  bool lock() { return bench.run_until(locked_differential, lock_limit); }
};

std::string describe(const ControlLines &l) {
  char text[160];
  std::snprintf(text, sizeof text,
                "band %d lock %d lol %d inphase %d cal_done %d cal_fail %d drift %d/%d", l.band,
                l.lock, l.lol, l.inphase, l.cal_done, l.cal_fail, l.drift_hi, l.drift_lo);
  return text;
}

void check_cold_start(const Params &p, double bias_settle, std::vector<Check> &checks) {
  Session s(p);
  int expected = s.bench.loop().oscillator.nearest_code(s.target, s.temperature);

  // first compared pair after the closure that follows calibration, and the
  // first clk edge in the search count state
  double closed_at = -1.0;
  double counted_at = -1.0;
  double first_error = std::numeric_limits<double>::quiet_NaN();
  s.bench.hook = [&closed_at, &counted_at](Loop &l) {
    if (closed_at < 0.0 && l.lines().cal_done && !l.lines().pfd_rst)
      closed_at = l.time();
    if (counted_at < 0.0 && l.controller()->read(state_address) == search_count_state)
      counted_at = l.time();
  };
  s.bench.loop().on_pair = [&closed_at, &first_error](const PairRecord &record) {
    if (closed_at >= 0.0 && std::isnan(first_error) && record.time > closed_at)
      first_error = record.error;
  };

  bool calibrated = s.calibrate();
  bool locked = calibrated && s.lock();
  bool right_code = s.bench.lines().band == expected;
  checks.push_back({"cold_start", calibrated && locked && right_code,
                    describe(s.bench.lines()) + ", expected band " + std::to_string(expected)});

  // The divider restarts with the closure, so the first error is less than
  // one 800 MHz period.
  double fast_period = 0.25 * p.divide / target_frequency(p);
  char text[96];
  std::snprintf(text, sizeof text, "first error %.1f ps after closure at %.3f us",
                first_error * 1e12, closed_at * 1e6);
  checks.push_back({"close_aligned", std::fabs(first_error) < fast_period, text});

  // The bias enable is taken as released with rst_n.
  double released = s.bench.released_at();
  double first_count = counted_at - released;
  std::snprintf(text, sizeof text, "first count %.2f us after the enable, biases settled at %.2f us",
                first_count * 1e6, bias_settle * 1e6);
  checks.push_back({"first_count_settled",
                    released >= 0.0 && counted_at >= 0.0 && first_count >= bias_settle, text});
}

// Target between code and code + 1, nearer to the one named
void check_nearer(const Params &p, bool upper, std::vector<Check> &checks) {
  Session s(p);
  int code = s.bench.loop().oscillator.nearest_code(s.target, s.temperature);
  code = std::clamp(code, 0, band_codes - 2);
  double step = s.f0(code) - s.f0(code + 1);
  s.place(code, (upper ? 0.3 : 0.7) * step);
  int expected = upper ? code : code + 1;
  bool calibrated = s.calibrate();
  checks.push_back({upper ? "nearer_upper" : "nearer_lower",
                    calibrated && s.bench.lines().band == expected,
                    describe(s.bench.lines()) + ", expected band " + std::to_string(expected)});
}

// A stuck pump lets a 10 MHz oscillator step slip cycles, which the lock
// detector must see. A working loop takes up 10 MHz without a slip.
void check_slip(const Params &p, std::vector<Check> &checks) {
  Session s(p);
  bool ready = s.calibrate() && s.lock();
  s.bench.run_for(5e-6);
  s.bench.clear_watch();

  // first compared pair after the reclosure
  Loop &loop = s.bench.loop();
  double reclosed_at = -1.0;
  double first_error = std::numeric_limits<double>::quiet_NaN();
  bool was_open = false;
  s.bench.hook = [&](Loop &l) {
    if (l.lines().pfd_rst)
      was_open = true;
    else if (was_open && reclosed_at < 0.0)
      reclosed_at = l.time();
  };
  loop.on_pair = [&](const PairRecord &record) {
    if (reclosed_at >= 0.0 && std::isnan(first_error) && record.time > reclosed_at)
      first_error = record.error;
  };

  double begin = loop.time();
  loop.pumps_blocked = true;
  loop.oscillator.shift_hz += 10e6;
  bool dropped =
      s.bench.run_until([](const ControlLines &l) { return l.lol || !l.lock; }, 10e-6);
  double drop_time = loop.time() - begin;
  loop.pumps_blocked = false;
  char text[96];
  std::snprintf(text, sizeof text, ", dropped after %.2f us", drop_time * 1e6);
  checks.push_back({"slip_lock_dropped", ready && dropped, describe(s.bench.lines()) + text});

  bool relocked = dropped && s.bench.run_until(locked_differential, lock_limit);
  checks.push_back({"slip_relock_inphase", relocked && s.bench.watch.inphase_seen,
                    describe(s.bench.lines())});

  // The divider restarts with the reclosure as well.
  double fast_period = 0.25 * p.divide / target_frequency(p);
  std::snprintf(text, sizeof text, ", first error %.1f ps after reclosure",
                first_error * 1e12);
  checks.push_back({"slip_reclose_aligned", relocked && std::fabs(first_error) < fast_period,
                    describe(s.bench.lines()) + text});
}

// Drift of the oscillator until VD passes a comparator, then the band step
void check_drift(const Params &p, bool high, std::vector<Check> &checks) {
  Session s(p);
  bool ready = s.calibrate() && s.lock();
  s.bench.run_for(5e-6);
  int code = s.bench.lines().band;
  s.bench.clear_watch();

  Loop &loop = s.bench.loop();
  double begin = loop.time();
  double start_shift = loop.oscillator.shift_hz;
  double rate = (high ? -1.0 : 1.0) * 2e12; // 2 MHz a microsecond
  bool flagged = false;
  s.bench.hook = [&](Loop &l) {
    const ControlLines &lines = l.lines();
    if (lines.drift_hi || lines.drift_lo)
      flagged = true;
    if (!flagged)
      l.oscillator.shift_hz = start_shift + rate * (l.time() - begin);
  };
  s.bench.run_until([](const ControlLines &l) { return l.drift_hi || l.drift_lo; }, 300e-6);
  bool right_flag = high ? (s.bench.watch.drift_hi && !s.bench.watch.drift_lo)
                         : (s.bench.watch.drift_lo && !s.bench.watch.drift_hi);
  checks.push_back({high ? "drift_flag_high" : "drift_flag_low", ready && right_flag,
                    describe(s.bench.lines())});

  int expected = high ? code - 1 : code + 1;
  bool stepped = right_flag && s.bench.run_until(
                                   [expected](const ControlLines &l) {
                                     return l.band == expected && locked_differential(l);
                                   },
                                   lock_limit);
  checks.push_back({high ? "drift_step_high" : "drift_step_low", stepped,
                    describe(s.bench.lines()) + ", expected band " + std::to_string(expected)});
}

// Target 10 MHz beyond the highest (code 0) or lowest (code 7) band
bool check_cal_fail(const Params &p, bool above, std::vector<Check> &checks) {
  Session s(p);
  if (above)
    s.place(0, -10e6);
  else
    s.place(band_codes - 1, 10e6);
  s.bench.start();
  s.bench.run_until([](const ControlLines &l) { return l.cal_done || l.cal_fail; },
                    calibration_limit);
  s.bench.run_for(20e-6);
  bool flagged = s.bench.lines().cal_fail && !s.bench.watch.lock;
  checks.push_back({above ? "cal_fail_above" : "cal_fail_below", flagged,
                    describe(s.bench.lines())});
  return flagged;
}

// ----------------------------------------------------------------------------
// VD preset from the band residual
// ----------------------------------------------------------------------------
constexpr int gain_address = 9;
constexpr int residual_address = 10;
constexpr int gain_reset = 21;
constexpr int search_wait_state = 2;
constexpr double hump_window = 3e-6;

struct PresetRun {
  bool locked = false;
  int band = -1;
  int residual = 0;
  int vd_code = 0;
  double search_vd = 0.0;
  double preset_vd = std::numeric_limits<double>::quiet_NaN();
  double hump = 0.0;
};

// Chosen code placed offset from 6.4 GHz, and PRESET_GAIN written 0 for a
// preset at VD = 0
PresetRun run_preset(const Params &p, double offset, bool zero_gain) {
  Session s(p);
  Loop &loop = s.bench.loop();
  s.place(loop.oscillator.nearest_code(s.target, s.temperature), offset);
  if (zero_gain)
    loop.schedule(loop.time() + 200e-9,
                  [](Loop &l) { l.controller()->request_write(gain_address, 0); });

  // The divider restart leaves the closure error anywhere within 1.25 ns,
  // so the first divider edge is put on the first compared reference edge
  // and the peak error is the residual's own. It is placed from 1 ns after
  // closure because align_divider takes an edge less than a period away.
  PresetRun run;
  double closed_at = -1.0;
  s.bench.hook = [&](Loop &l) {
    const ControlLines &lines = l.lines();
    if (closed_at >= 0.0)
      return;
    if (!lines.cal_done) {
      int state = l.controller()->read(state_address);
      if (state == search_wait_state || state == search_count_state)
        run.search_vd = std::max(run.search_vd, std::fabs(l.vd()));
    } else if (lines.preset) {
      run.preset_vd = l.vd();
      run.vd_code = lines.vd_code;
      run.residual = static_cast<signed char>(l.controller()->read(residual_address));
    } else if (!lines.pfd_rst) {
      closed_at = l.time();
      double first_edge = closed_at + l.reference_period();
      l.schedule(closed_at + 1e-9, [first_edge](Loop &m) { m.align_divider(first_edge); });
    }
  };
  loop.on_pair = [&](const PairRecord &record) {
    if (closed_at >= 0.0 && record.time > closed_at && record.time < closed_at + hump_window)
      run.hump = std::max(run.hump, std::fabs(record.error));
  };

  run.locked = s.calibrate() && s.lock();
  run.band = s.bench.lines().band;
  return run;
}

void check_preset(const Params &p, bool above, std::vector<Check> &checks) {
  double offset = (above ? 1.0 : -1.0) * 45e6;
  PresetRun preset = run_preset(p, offset, false);
  PresetRun zero = run_preset(p, offset, true);

  // k = -round(r G / 64), half away from zero, within -7 to 7
  long expected = std::clamp(-std::lround(preset.residual * gain_reset / 64.0), -7L, 7L);
  int size = std::abs(preset.vd_code);
  bool right_sign = above ? preset.vd_code < 0 : preset.vd_code > 0;
  bool code_right = preset.vd_code == expected && right_sign && size >= 4 && size <= 5;
  bool preset_right = std::fabs(preset.preset_vd - preset.vd_code * p.preset_step_v) < 1e-9 &&
                      preset.search_vd < 1e-9 && zero.vd_code == 0 &&
                      std::fabs(zero.preset_vd) < 1e-9;

  char text[200];
  std::snprintf(text, sizeof text,
                "band %d residual %+d k %+d, VD %+.3f V before closure, hump %.1f ps against "
                "%.1f ps with k = 0",
                preset.band, preset.residual, preset.vd_code, preset.preset_vd, preset.hump * 1e12,
                zero.hump * 1e12);
  checks.push_back({above ? "preset_above" : "preset_below",
                    preset.locked && zero.locked && preset.band == zero.band && code_right &&
                        preset_right && preset.hump < zero.hump,
                    text});
}

} // namespace

std::vector<Check> run_logic_checks(const Params &p, double bias_settle) {
  if (!(bias_settle > 0.0) || !std::isfinite(bias_settle))
    throw std::runtime_error("logic checks: the bias settling time must be positive");
  std::vector<Check> checks;
  check_cold_start(p, bias_settle, checks);
  check_nearer(p, true, checks);
  check_nearer(p, false, checks);
  check_slip(p, checks);
  check_drift(p, true, checks);
  check_drift(p, false, checks);
  check_cal_fail(p, true, checks);
  check_cal_fail(p, false, checks);
  check_preset(p, true, checks);
  check_preset(p, false, checks);
  return checks;
}

} // namespace model
