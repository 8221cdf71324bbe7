// ----------------------------------------------------------------------------
// test_model.cpp      Known-answer and failure tests of the loop model
// ----------------------------------------------------------------------------
#include "analysis.hpp"
#include "controller.hpp"
#include "filter.hpp"
#include "linalg.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "scenarios.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>

using namespace model;

namespace {

constexpr double pi = 3.14159265358979323846;

int passed = 0;
int failed = 0;

#define CHECK(condition, label)                                                                \
  do {                                                                                         \
    if (condition) {                                                                           \
      ++passed;                                                                                \
      std::printf("pass  %s\n", label);                                                        \
    } else {                                                                                   \
      ++failed;                                                                                \
      std::printf("FAIL  %s  (%s, line %d)\n", label, #condition, __LINE__);                   \
    }                                                                                          \
  } while (0)

std::string tool;
std::string work;

bool near(double value, double expected, double relative) {
  return std::fabs(value - expected) <= relative * std::fabs(expected);
}

// ----------------------------------------------------------------------------
// Parameter text of a plain corner
// ----------------------------------------------------------------------------
// Eight codes 95 MHz apart, code 3 at 6.4 GHz and VD = 0, 360 MHz/V,
// -50 ppm/C, matched pumps of 78.5 uA and the loop filter's drawn values.
std::string parameter_text(double icp = 78.5e-6, double tempco = -50e-6, double kvco = 360e6) {
  std::ostringstream text;
  const double vd[5] = {-0.35, -0.175, 0.0, 0.175, 0.35};
  text << "corner = tt\nprocess = tt\nvdd = 1.2\ntemp = 27\nfref = 200e6\ndivide = 32\n";
  text << "vco_vd = -0.35 -0.175 0 0.175 0.35\nvco_temps = -40 27 105\n";
  for (int t : {-40, 27, 105}) {
    for (int code = 0; code < 8; ++code) {
      text << "vco_f_c" << code << "_t" << t << " =";
      for (double v : vd) {
        double f = (6.4e9 + (3 - code) * 95e6 + kvco * v) * (1.0 + tempco * (t - 27));
        text << " " << std::to_string(f);
      }
      text << "\n";
    }
    text << "icp_up1_t" << t << " = " << icp << "\nicp_dn1_t" << t << " = " << icp << "\n";
    text << "icp_up2_t" << t << " = " << icp << "\nicp_dn2_t" << t << " = " << icp << "\n";
    text << "cmp_hi_t" << t << " = 0.35\ncmp_lo_t" << t << " = -0.35\n";
  }
  text << "pfd_reset_s = 170e-12\npfd_delay_s = 100e-12\n";
  text << "filter_rz = 20e3\nfilter_c1 = 18e-12\nfilter_ccm = 1e-12\n";
  text << "filter_r3 = 15e3\nfilter_c3 = 20e-15\nfilter_r4 = 13.5e3\nfilter_c4 = 50e-15\n";
  text << "filter_cline = 100e-15\nfilter_cdiff = 150e-15\ncmfb_gain = 50e-6\ncmfb_tau_s = 20e-9\n";
  std::string freq, zero, flat;
  for (int i = 0; i <= 16; ++i) {
    freq += " " + std::to_string(std::pow(10.0, 4.0 + i / 4.0));
    zero += " 0";
    flat += " -130";
  }
  text << "noise_freq =" << freq << "\nnoise_vco_dbc =" << flat << "\n";
  text << "noise_vd_cp_v2hz =" << zero << "\nnoise_vd_lf_v2hz =" << zero << "\n";
  text << "noise_vd_bias_v2hz =" << zero << "\nnoise_ref_s2hz =" << zero << "\n";
  text << "noise_div_s2hz =" << zero << "\n";
  return text.str();
}

std::string replace_line(const std::string &text, const std::string &key,
                         const std::string &line) {
  std::istringstream in(text);
  std::string out, current;
  while (std::getline(in, current)) {
    if (current.rfind(key + " ", 0) == 0)
      out += line.empty() ? "" : line + "\n";
    else
      out += current + "\n";
  }
  return out;
}

bool rejects(const std::string &text, const std::string &needle) {
  try {
    parse_params(text, "case");
  } catch (const ParamError &error) {
    return std::string(error.what()).find(needle) != std::string::npos;
  }
  return false;
}

int run_tool(const std::string &arguments) {
  std::string command = tool + " " + arguments + " > " + work + "/out.txt 2> " + work + "/err.txt";
  int status = std::system(command.c_str());
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// ----------------------------------------------------------------------------
// Matrices
// ----------------------------------------------------------------------------
void test_linalg() {
  // Rotation generator: exp([[0, w], [-w, 0]]) is a rotation by w
  Matrix rotation(2, 2);
  rotation(0, 1) = 2.5;
  rotation(1, 0) = -2.5;
  Matrix e = expm(rotation);
  CHECK(std::fabs(e(0, 0) - std::cos(2.5)) < 1e-12 && std::fabs(e(0, 1) - std::sin(2.5)) < 1e-12,
        "expm of a rotation generator");

  // Triangular matrix with a large norm, which needs squarings
  Matrix triangle(2, 2);
  triangle(0, 0) = -30.0;
  triangle(0, 1) = 40.0;
  triangle(1, 1) = -10.0;
  e = expm(triangle);
  double expected = 40.0 * (std::exp(-30.0) - std::exp(-10.0)) / (-30.0 + 10.0);
  CHECK(near(e(0, 1), expected, 1e-10) && near(e(1, 1), std::exp(-10.0), 1e-12),
        "expm of a stiff triangular matrix");

  // Eigenvalues of a companion matrix with roots -1, -2, -5
  Matrix companion(3, 3);
  companion(0, 1) = 1.0;
  companion(1, 2) = 1.0;
  companion(2, 0) = -10.0;
  companion(2, 1) = -17.0;
  companion(2, 2) = -8.0;
  std::vector<Complex> values;
  CMatrix vectors;
  eigensystem(companion, values, vectors);
  double sum = 0.0, product = 1.0;
  for (auto v : values) {
    sum += v.real();
    product *= v.real();
  }
  CHECK(std::fabs(sum + 8.0) < 1e-9 && std::fabs(product + 10.0) < 1e-9,
        "eigenvalues of a companion matrix");
}

// ----------------------------------------------------------------------------
// Filter
// ----------------------------------------------------------------------------
void test_filter(const Params &p) {
  StateSpace system = filter_state_space(p);
  Modal modal(system, true);

  // Modal steps against the augmented exponential, random steps and inputs
  std::mt19937 random(7);
  std::uniform_real_distribution<double> unit(-1.0, 1.0);
  std::vector<double> x(system.a.rows);
  for (auto &v : x)
    v = 0.1 * unit(random);
  x[node::sink] = 1e-6 * unit(random);
  double worst = 0.0;
  for (int i = 0; i < 20; ++i) {
    double h = std::pow(10.0, -12.0 + 3.7 * (unit(random) + 1.0) / 2.0);
    std::vector<double> u = {80e-6 * unit(random), 80e-6 * unit(random)};
    std::vector<double> exact = expm_step(system, x, u, h);
    std::vector<Complex> z = modal.to_modal(x);
    modal.step(z, modal.drive(u), h);
    std::vector<double> fast = modal.to_state(z);
    for (std::size_t k = 0; k < x.size(); ++k) {
      double scale = k == node::sink ? 1e-6 : 1e-3;
      worst = std::max(worst, std::fabs(fast[k] - exact[k]) / scale);
    }
    x = exact;
  }
  CHECK(worst < 1e-6, "modal step equals the matrix exponential step");

  // Differential slew at DC: every capacitance across the lines charges
  double across = p.filter_c1 + 0.5 * p.filter_ccm + p.filter_cdiff +
                  0.5 * (p.filter_cline + p.filter_c3 + p.filter_c4);
  double current = 78.5e-6;
  std::vector<Complex> z(modal.size(), 0.0);
  std::vector<Complex> drive = modal.drive({current, -current});
  modal.step(z, drive, 2e-6);
  double vd_before = modal.vd(z);
  modal.step(z, drive, 1e-7);
  double slope = (modal.vd(z) - vd_before) / 1e-7;
  CHECK(near(slope, current / across, 1e-3), "VD slews at Icp over the capacitance across");

  // Impedance at 1 kHz is that of C1 + Ccm/2 and the rest across the lines
  LoopGain gain(p);
  double z1k = std::abs(gain.vd_per_amp(1e3));
  CHECK(near(z1k * 2.0 * pi * 1e3 * across, 1.0, 1e-3), "integrating capacitance at 1 kHz");
  double z3m = std::abs(gain.vd_per_amp(3e6));
  CHECK(z3m > 0.95 * p.filter_rz && z3m < 1.05 * p.filter_rz, "mid-band impedance is Rz");
}

// ----------------------------------------------------------------------------
// Textbook type-II loop
// ----------------------------------------------------------------------------
// Single line: R in series with C1 to ground, C2 across, current input.
// With the gain set so that crossover falls at sqrt(wz wp), the margin is
// 2 atan(sqrt(wp / wz)) - 90 degrees.
void test_textbook() {
  const double r = 10e3, c1 = 10e-12, c2 = 1e-12;
  StateSpace system;
  system.a = Matrix(2, 2);
  system.b = Matrix(2, 1);
  system.a(0, 0) = -1.0 / (r * c2);
  system.a(0, 1) = 1.0 / (r * c2);
  system.a(1, 0) = 1.0 / (r * c1);
  system.a(1, 1) = -1.0 / (r * c1);
  system.b(0, 0) = 1.0 / c2;
  system.vd_row = {1.0, 0.0};
  Modal modal(system);

  double wz = 1.0 / (r * c1), wp = (c1 + c2) / (r * c1 * c2);
  double wc = std::sqrt(wz * wp);
  double k = wc * wc * std::sqrt(wz / wp);
  double icp_kvco_n = k * (c1 + c2); // Icp Kvco 2 pi / N

  Response model_gain = [&](double f) {
    Complex s(0.0, 2.0 * pi * f);
    return icp_kvco_n * modal.response(s, {1.0}) / s;
  };
  Margins m = margins(model_gain);

  double margin = 2.0 * std::atan(std::sqrt(wp / wz)) * 180.0 / pi - 90.0;
  auto closed_form = [&](double f) {
    Complex s(0.0, 2.0 * pi * f);
    return k * (1.0 + s / wz) / (s * s * (1.0 + s / wp));
  };
  double low = 1e3, high = 1e10;
  for (int i = 0; i < 200; ++i) {
    double mid = std::sqrt(low * high);
    Complex g = closed_form(mid);
    (std::abs(g / (1.0 + g)) > std::sqrt(0.5) ? low : high) = mid;
  }
  CHECK(near(m.crossover_hz, wc / (2.0 * pi), 0.02), "textbook loop crossover within 2 %");
  CHECK(near(m.phase_margin_deg, margin, 0.02), "textbook loop phase margin within 2 %");
  CHECK(near(m.bandwidth_hz, low, 0.02), "textbook loop -3 dB bandwidth within 2 %");

  // A doubled gain must move the answer well outside 2 %
  Response doubled = [&](double f) { return 2.0 * model_gain(f); };
  CHECK(!near(margins(doubled).crossover_hz, wc / (2.0 * pi), 0.2), "doubled gain is seen");
}

// ----------------------------------------------------------------------------
// Event-driven loop
// ----------------------------------------------------------------------------
void test_frequency_step(const Params &p) {
  // Pumps off and PFDs running: the error grows by N / f - Tref a period
  Loop loop(p, nullptr);
  std::vector<PairRecord> records;
  loop.on_pair = [&](const PairRecord &r) { records.push_back(r); };
  ControlLines lines;
  lines.band = 3;
  lines.preset = false;
  lines.cp_en = false;
  lines.pfd_rst = false;
  lines.div_rst_n = true;
  loop.drive_lines(lines);
  loop.set_vd(0.0);
  loop.oscillator.shift_hz = 10e6;
  loop.align_divider(10e-9 + 0.5e-9);
  loop.run_until(200e-9);

  double f = loop.frequency();
  double expected = p.divide / f - 1.0 / p.fref;
  double measured = (records.back().error - records[1].error) / (records.size() - 2);
  CHECK(records.size() > 20 && near(measured, expected, 1e-4),
        "open-loop error grows at N/f - Tref a period");
  CHECK(expected < 0.0 && measured < 0.0, "a fast oscillator gives an early divider");

  // Closed loop: the first pulse slews VD upward for a late divider
  StepOptions step;
  step.code = 3;
  step.phase0 = 200e-12;
  step.close = 20e-9;
  step.switch_time = 320e-9;
  step.stop = 60e-9;
  auto late = run_step(p, step);
  CHECK(late.size() > 3 && late[2].vd > 0.0 && late[1].error < late[0].error,
        "late divider raises VD and shrinks the error");
  step.phase0 = -200e-12;
  auto early = run_step(p, step);
  CHECK(early.size() > 3 && early[2].vd < 0.0 && early[1].error > early[0].error,
        "early divider lowers VD and shrinks the error");
}

void test_pump_charge() {
  // Oscillator deaf to VD at exactly 6.4 GHz, so a 100 ps error stays put and
  // both pumps together move VD by Icp 100 ps / Tref over the capacitance
  // across the lines, in either mode
  Params p = parse_params(parameter_text(78.5e-6, 0.0, 0.0), "flat");
  StepOptions step;
  step.code = 3;
  step.phase0 = 100e-12;
  step.close = 20e-9;
  step.switch_time = 250e-9;
  step.stop = 500e-9;
  auto records = run_step(p, step);
  double across = p.filter_c1 + 0.5 * p.filter_ccm + p.filter_cdiff +
                  0.5 * (p.filter_cline + p.filter_c3 + p.filter_c4);
  double expected = 78.5e-6 * 100e-12 * p.fref / across;
  auto slope = [&](double from, double to) {
    const PairRecord *a = nullptr, *b = nullptr;
    for (const auto &r : records) {
      if (!a && r.time >= from)
        a = &r;
      if (r.time <= to)
        b = &r;
    }
    return a && b && b->time > a->time ? (b->vd - a->vd) / (b->time - a->time) : 0.0;
  };
  CHECK(near(slope(100e-9, 240e-9), expected, 0.01), "pump charge a period, in-phase mode");
  CHECK(near(slope(300e-9, 480e-9), expected, 0.01), "pump charge a period, differential mode");
  CHECK(std::fabs(records.back().error - 100e-12) < 1e-15, "error held with a deaf oscillator");
}

void test_lock_and_sign(const Params &p, const Params &swapped) {
  StepOptions step;
  step.code = 3;
  step.phase0 = 1e-9;
  step.close = 20e-9;
  step.switch_time = 320e-9;
  step.stop = 1.5e-6;
  auto good = run_step(p, step);
  CHECK(!good.empty() && std::fabs(good.back().error) < 30e-12, "loop locks from a 1 ns step");

  auto bad = run_step(swapped, step);
  bool lost = bad.size() + 10 < good.size() || std::fabs(bad.back().error) > 250e-12 ||
              std::fabs(bad.back().vd) > 0.5;
  CHECK(lost, "swapped pump sign fails to lock");
}

void test_comparator_ramp(Params p) {
  // Trip point from 0.40 V cold to 0.20 V hot, VD held at 0.30 V: the
  // threshold passes VD half way through a 10 us ramp
  p.cmp_hi = {0.40, 0.40 - 0.2 * 67.0 / 145.0, 0.20};
  Loop loop(p, nullptr);
  ControlLines lines;
  lines.band = 3;
  lines.preset = false;
  lines.cp_en = false;
  lines.pfd_rst = true;
  lines.div_rst_n = true;
  loop.drive_lines(lines);
  loop.set_vd(0.30);
  loop.temperature = [](double t) { return -40.0 + 145.0 * std::min(t / 10e-6, 1.0); };

  const double strobe_period = 64e-8;
  for (int k = 0; k < 20; ++k) {
    double at = k * strobe_period + 1e-9;
    loop.schedule(at, [](Loop &l) {
      ControlLines next = l.lines();
      next.strobe = true;
      l.drive_lines(next);
    });
    loop.schedule(at + 10e-9, [](Loop &l) {
      ControlLines next = l.lines();
      next.strobe = false;
      l.drive_lines(next);
    });
  }
  double trip = -1.0;
  while (loop.time() < 12e-6 && trip < 0.0) {
    loop.run_until(loop.time() + 10e-9);
    if (loop.comparator_high())
      trip = loop.time();
  }
  CHECK(trip >= 5e-6 && trip <= 5e-6 + strobe_period + 20e-9,
        "comparator trips at the first strobe after the computed 5 us");
  CHECK(!loop.comparator_low(), "low comparator stays quiet");
}

void test_preset(const std::string &text) {
  // Ladder step VDD/48 without the key, the key's value with it
  Params p = parse_params(text, "plain");
  Params fitted = parse_params(text + "preset_step_v = 0.0231\n", "fitted");
  CHECK(near(p.preset_step_v, 0.025, 1e-12) && near(fitted.preset_step_v, 0.0231, 1e-12),
        "preset step defaults to VDD/48");
  CHECK(rejects(text + "preset_step_v = -0.025\n", "preset_step_v"), "negative preset step fails");

  // k = -5 held, then released with the pumps off: VD stays at -5 steps
  Loop loop(fitted, nullptr);
  ControlLines lines;
  lines.band = 3;
  lines.vd_code = -5;
  loop.drive_lines(lines);
  double held = loop.vd();
  double f_held = loop.frequency();
  loop.run_until(50e-9);
  lines.preset = false;
  lines.div_rst_n = true;
  loop.drive_lines(lines);
  loop.run_until(200e-9);
  double expected = -5 * 0.0231;
  CHECK(std::fabs(held - expected) < 1e-12 &&
            near(f_held, loop.oscillator.frequency(3, expected, fitted.temp), 1e-12),
        "preset holds VD at k steps");
  CHECK(std::fabs(loop.vd() - expected) < 1e-9, "filter leaves the preset at its level");
}

void test_ramp() {
  // Calibrated cold with the residual below 6.4 GHz, VD starts near +0.14 V
  // and climbs with temperature. At -150 ppm/C it must pass 0.35 V.
  if (!verilated_controller_built()) {
    CHECK(false, "ramp needs the Verilated controller");
    return;
  }
  RampCase nominal{"cold_minus", -40.0, 105.0, -1, false, false, -1, 0.0, 0.0, ""};
  run_ramp(parse_params(parameter_text(), "nominal"), nominal);
  CHECK(nominal.held && nominal.peak_vd > 0.2 && nominal.peak_vd < 0.32,
        "ramp at -50 ppm/C holds lock");
  CHECK(near(nominal.residual_hz, -(47.5e6 + 3.125e6), 0.01), "residual is half a step and a count");

  RampCase steep{"cold_minus", -40.0, 105.0, -1, false, false, -1, 0.0, 0.0, ""};
  run_ramp(parse_params(parameter_text(78.5e-6, -150e-6), "steep"), steep);
  CHECK(steep.calibrated && !steep.held && steep.failure.find("drift") != std::string::npos,
        "ramp at -150 ppm/C raises the drift flag");
}

// ----------------------------------------------------------------------------
// Reference step against the linear loop
// ----------------------------------------------------------------------------
// Error after a reference step S from E(jw) = -S / (jw (1 + G)). For a causal
// e(t), e(t) = 4 int Re E(j 2 pi f) cos(2 pi f t) df at t > 0, taken by
// Simpson's rule. Re E falls as 1/f^3, so 2 GHz is far enough.
std::vector<double> linear_step_error(const Response &open_loop, double step,
                                      const std::vector<double> &times) {
  const double spacing = 50e3;
  const int points = 40000;
  std::vector<double> weight(points + 1);
  for (int i = 0; i <= points; ++i) {
    double f = i == 0 ? 1e-6 * spacing : i * spacing;
    Complex closed = 1.0 / (1.0 + open_loop(f));
    double simpson = (i == 0 || i == points) ? 1.0 : (i % 2 ? 4.0 : 2.0);
    weight[i] = -simpson * step * closed.imag() / (2.0 * pi * f);
  }

  // G vanishes at high frequency, so e(0+) is the whole step.
  std::vector<double> error;
  for (double t : times) {
    if (t <= 0.0) {
      error.push_back(-step);
      continue;
    }
    double sum = 0.0;
    for (int i = 0; i <= points; ++i)
      sum += weight[i] * std::cos(2.0 * pi * i * spacing * t);
    error.push_back(4.0 * spacing / 3.0 * sum);
  }
  return error;
}

std::vector<double> times_after_step(const RefStep &run) {
  std::vector<double> times;
  for (const auto &record : run.after)
    times.push_back(record.time - run.after.front().time);
  return times;
}

double settled_error(const RefStep &run) {
  double sum = 0.0;
  for (const auto &record : run.before)
    sum += record.error;
  return sum / run.before.size();
}

// RMS of the move from the settled error less the answer, over the agreement
// window, in percent of the step
double refstep_rms_pct(const RefStep &run, const std::vector<double> &answer, double step) {
  double settled = settled_error(run), sum = 0.0;
  int count = 0;
  for (std::size_t k = 0; k < run.after.size() && k < answer.size(); ++k) {
    if (run.after[k].time - run.after.front().time > agreement_window + 1e-12)
      break;
    double difference = run.after[k].error - settled - answer[k];
    sum += difference * difference;
    ++count;
  }
  return count < 5 ? INFINITY : 100.0 * std::sqrt(sum / count) / std::fabs(step);
}

void check_labelled(bool condition, const char *format, double value) {
  char label[160];
  std::snprintf(label, sizeof label, format, value);
  CHECK(condition, label);
}

void test_linear_answer() {
  // First-order loop G = wc / s: e(t) = -S exp(-wc t)
  const double wc = 2.0 * pi * 5e6, step = 100e-12;
  Response first_order = [wc](double f) { return wc / Complex(0.0, 2.0 * pi * f); };
  std::vector<double> times;
  for (int k = 0; k <= 30; ++k)
    times.push_back(k * 5e-9);
  std::vector<double> answer = linear_step_error(first_order, step, times);
  double worst = 0.0;
  for (std::size_t k = 0; k < times.size(); ++k)
    worst = std::max(worst, std::fabs(answer[k] + step * std::exp(-wc * times[k])));
  check_labelled(worst < 1e-3 * step, "linear step answer of a first-order loop (%.2g of S)",
                 worst / step);
}

void test_refstep(const std::string &text) {
  // Pumps mismatched as at the typical corner, so the static error is not zero
  Params p = parse_params(text, "mismatched");
  for (auto &pump : p.pumps)
    pump = {73.2e-6, 75.8e-6, 75.4e-6, 73.7e-6};
  const double step = 500e-12, small = 50e-12;

  // The sampled PFDs alone leave about 2 % (3.5 % in-phase) against the
  // continuous loop, while a gain off by 2 leaves over 15 %.
  const double tolerance = 3.0, inphase_tolerance = 5.0;

  RefStepOptions options;
  options.code = 3;
  options.step = step;
  options.hold = 50e-9;
  options.after = 150e-9;
  RefStep run = run_refstep(p, options);

  // Settled start
  double settled = settled_error(run);
  double spread = 0.0;
  for (const auto &record : run.before)
    spread = std::max(spread, std::fabs(record.error - settled));
  CHECK(run.before.size() >= 10, "refstep holds ten pairs before the step");
  check_labelled(spread < 1e-12, "refstep start settled within 1 ps of its mean (%.3f ps)",
                 spread * 1e12);
  check_labelled(std::fabs(settled - run.static_error) < 1e-12 && run.static_error > 1e-12,
                 "refstep starts at the static error of the pumps (%.2f ps)", settled * 1e12);
  CHECK(std::fabs(run.after.front().error - (settled - step)) < 1e-12,
        "a later reference makes the first error the static error less the step");

  // Known answer and the perturbed ones
  LoopGain gain(p);
  Response g = gain.open_loop({options.code, p.temp, run.vd, Mode::differential});
  Response doubled = [g](double f) { return 2.0 * g(f); };
  Response halved = [g](double f) { return 0.5 * g(f); };
  std::vector<double> times = times_after_step(run);
  double fit = refstep_rms_pct(run, linear_step_error(g, step, times), step);
  double fit_doubled = refstep_rms_pct(run, linear_step_error(doubled, step, times), step);
  double fit_halved = refstep_rms_pct(run, linear_step_error(halved, step, times), step);
  double fit_opposite = refstep_rms_pct(run, linear_step_error(g, -step, times), step);
  check_labelled(fit < tolerance, "refstep within 3 %% of the linear loop (%.2f %%)", fit);
  check_labelled(fit_doubled > tolerance, "refstep misses the doubled loop gain (%.1f %%)",
                 fit_doubled);
  check_labelled(fit_halved > tolerance, "refstep misses the halved loop gain (%.1f %%)",
                 fit_halved);
  check_labelled(fit_opposite > tolerance, "refstep misses the opposite step (%.1f %%)",
                 fit_opposite);

  // 50 ps against 500 ps
  options.step = small;
  RefStep run_small = run_refstep(p, options);
  double small_settled = settled_error(run_small), sum = 0.0;
  int count = 0;
  for (std::size_t k = 0; k < run.after.size() && k < run_small.after.size(); ++k) {
    if (times[k] > agreement_window + 1e-12)
      break;
    double difference = (run.after[k].error - settled) / step -
                        (run_small.after[k].error - small_settled) / small;
    sum += difference * difference;
    ++count;
  }
  double linearity = count >= 5 ? 100.0 * std::sqrt(sum / count) : INFINITY;
  check_labelled(linearity < 2.0, "refstep of 50 ps and 500 ps scale within 2 %% (%.2f %%)",
                 linearity);

  // In-phase mode samples once a period, so its margin is wider.
  options.step = step;
  options.mode = Mode::inphase;
  RefStep inphase = run_refstep(p, options);
  Response g_inphase = gain.open_loop({options.code, p.temp, inphase.vd, Mode::inphase});
  double fit_inphase = refstep_rms_pct(
      inphase, linear_step_error(g_inphase, step, times_after_step(inphase)), step);
  check_labelled(fit_inphase < inphase_tolerance,
                 "in-phase refstep within 5 %% of the linear loop (%.2f %%)", fit_inphase);
}

// ----------------------------------------------------------------------------
// Noise and worst-case picking
// ----------------------------------------------------------------------------
void test_noise(const Params &p) {
  std::vector<double> f = {1e4, 1e5, 1e6, 1e7, 1e8};
  std::vector<double> flat(5, 1e-12);
  CHECK(near(integrate_power_law(f, flat, 1e4, 1e8), 1e-12 * (1e8 - 1e4), 1e-9),
        "flat PSD integral");
  std::vector<double> falling;
  for (double x : f)
    falling.push_back(1e-6 / (x * x));
  CHECK(near(integrate_power_law(f, falling, 1e4, 1e8), 1e-6 * (1e-4 - 1e-8), 1e-9),
        "1/f^2 PSD integral");
  std::vector<double> inverse;
  for (double x : f)
    inverse.push_back(1e-6 / x);
  CHECK(near(integrate_power_law(f, inverse, 1e4, 1e8), 1e-6 * std::log(1e4), 1e-9),
        "1/f PSD integral");

  // Flat -130 dBc/Hz at 6.4 GHz with the loop gain made negligible:
  // 2 L / 4 over 1e8 Hz, so 111.2 fs at 3.2 GHz
  Params open = p;
  for (auto &pump : open.pumps)
    pump = {1e-15, 1e-15, 1e-15, 1e-15};
  NoiseResult noise = phase_noise(open);
  double expected = std::sqrt(2.0 * 1e-13 / 4.0 * (1e8 - 1e4)) / (2.0 * pi * 3.2e9);
  CHECK(near(noise.jitter_s, expected, 0.01), "flat oscillator noise gives the known jitter");

  NoiseResult closed = phase_noise(p);
  CHECK(closed.rows.front().vco < 1e-4 * noise.rows.front().vco &&
            near(closed.rows.back().vco, noise.rows.back().vco, 0.05),
        "the loop high-passes the oscillator noise");
}

void test_worst_picking() {
  OperatingPoint a{1, 27.0, 0.1, Mode::inphase}, b{2, 105.0, -0.2, Mode::differential};
  Extreme low{INFINITY, {}}, high{-INFINITY, {}};
  keep_lower(low, 3.0, a);
  keep_lower(low, 5.0, b);
  keep_higher(high, 3.0, a);
  keep_higher(high, 5.0, b);
  CHECK(low.point.code == 1 && high.point.code == 2, "worst picked, lower value first");
  low = {INFINITY, {}};
  high = {-INFINITY, {}};
  keep_lower(low, 5.0, b);
  keep_lower(low, 3.0, a);
  keep_higher(high, 5.0, b);
  keep_higher(high, 3.0, a);
  CHECK(low.point.code == 1 && high.point.code == 2, "worst picked, higher value first");

  // Agreement: each part larger in turn
  auto decay = [](double tau, double scale) {
    std::vector<PairRecord> r;
    for (int i = 0; i < 200; ++i) {
      double t = i * 5e-9;
      r.push_back({t, scale * 100e-12 * std::exp(-t / tau), 0.0});
    }
    return r;
  };
  Agreement slower = agree(decay(110e-9, 1.0), decay(100e-9, 1.0), 100e-12);
  CHECK(near(slower.fall_time_pct, 10.0, 0.02) && slower.agreement_pct == slower.fall_time_pct,
        "agreement takes the fall-time part when it is larger");
  // 15 ps over the first ten of 31 samples leaves the fall time alone
  std::vector<PairRecord> offset = decay(100e-9, 1.0);
  for (auto &r : offset)
    if (r.time < 49e-9)
      r.error += 15e-12;
  Agreement shifted = agree(offset, decay(100e-9, 1.0), 100e-12);
  CHECK(near(shifted.rms_pct, 15.0 * std::sqrt(10.0 / 31.0), 1e-6) &&
            shifted.agreement_pct == shifted.rms_pct,
        "agreement takes the RMS part when it is larger");
}

// ----------------------------------------------------------------------------
// Parameter files and the command line
// ----------------------------------------------------------------------------
void test_parameter_errors(const std::string &text) {
  bool good = true;
  try {
    parse_params(text, "case");
  } catch (const ParamError &) {
    good = false;
  }
  CHECK(good, "complete parameter text is read");
  CHECK(rejects(replace_line(text, "filter_c1", ""), "missing key filter_c1"), "missing key fails");
  CHECK(rejects(replace_line(text, "filter_rz", "filter_rz = 20k"), "not a number"),
        "garbled number fails");
  CHECK(rejects(replace_line(text, "vco_temps", "vco_temps = -40 27"), "105"),
        "no 105 C table fails");
  CHECK(rejects(replace_line(text, "vco_temps", "vco_temps = 27 105"), "-40"),
        "no -40 C table fails");
  CHECK(rejects(replace_line(text, "vco_f_c5_t105", "vco_f_c5_t105 = 1 2 3 4"), "expected 5"),
        "short oscillator row fails");
}

// ----------------------------------------------------------------------------
// Step run from the corner's own tables
// ----------------------------------------------------------------------------
std::string own_temperature_text(const std::string &text) {
  std::istringstream in(text);
  std::string out, line;
  while (std::getline(in, line)) {
    bool other = line.find("_t-40 ") != std::string::npos ||
                 line.find("_t105 ") != std::string::npos;
    if (!other && line.rfind("noise_", 0) != 0)
      out += line + "\n";
  }
  return replace_line(out, "vco_temps", "vco_temps = 27");
}

void test_step_scope(const std::string &text, const Params &p) {
  std::string own = own_temperature_text(text);
  bool read = true;
  Params q;
  try {
    q = parse_params(own, "own", ParamScope::step);
  } catch (const ParamError &) {
    read = false;
  }
  CHECK(read, "step scope reads the corner's own tables without noise");
  CHECK(read && near(Oscillator(q).frequency(3, 0.175, 27.0), 6.463e9, 1e-9) &&
            near(Oscillator(q).frequency(5, -0.35, 27.0), 6.084e9, 1e-9),
        "step scope keeps the oscillator table");
  CHECK(rejects(own, "vco_temps"), "full scope still asks for both ends");

  auto step_fails_with = [](const std::string &text, const char *name, const char *reason) {
    try {
      parse_params(text, name, ParamScope::step);
    } catch (const ParamError &error) {
      return std::string(error.what()).find(reason) != std::string::npos;
    }
    return false;
  };
  CHECK(step_fails_with(replace_line(own, "temp", "temp = 105"), "hot", "corner's temperature"),
        "step scope fails without the corner's table");
  CHECK(step_fails_with(replace_line(own, "icp_dn2_t27", ""), "pump", "missing key icp_dn2_t27"),
        "step scope still fails on a missing pump key");

  if (!read)
    return;
  StepOptions options;
  options.code = 3;
  options.vd0 = 0.0;
  options.phase0 = 1e-9;
  options.close = 20e-9;
  options.switch_time = 170e-9;
  options.stop = 220e-9;
  auto full = run_step(p, options), reduced = run_step(q, options);
  bool same = full.size() == reduced.size() && !full.empty();
  for (std::size_t i = 0; same && i < full.size(); ++i)
    same = std::fabs(full[i].error - reduced[i].error) < 1e-15;
  CHECK(same, "step run from the own tables equals the full run");
}

void test_command_line(const std::string &text) {
  std::string good = work + "/good.params", broken = work + "/broken.params";
  std::ofstream(good) << text;
  std::ofstream(broken) << replace_line(text, "noise_freq", "");

  CHECK(run_tool("figures " + broken) == 2, "figures exits 2 on a missing key");
  CHECK(run_tool("step " + work + "/none.params --code 3 --vd0 0 --phase0 1e-9 --close 2e-8 "
                 "--switch 3.2e-7 --stop 1e-7 --out " + work + "/s.txt") == 2,
        "step exits 2 on a missing file");

  std::string model_file = work + "/step_model.txt";
  int status = run_tool("step " + good + " --code 3 --vd0 0 --phase0 1e-9 --close 2e-8 "
                        "--switch 3.2e-7 --stop 6e-7 --out " + model_file);
  auto records = status == 0 ? read_records(model_file) : std::vector<PairRecord>();
  CHECK(status == 0 && !records.empty() && std::fabs(records.front().error - 1e-9) < 2e-12 &&
            std::fabs(records.front().time - 2e-8) < 1e-15,
        "step writes the first error at closure");
  CHECK(run_tool("agree " + model_file + " " + model_file + " --step 1e-9") == 0,
        "agree runs on two record files");
  std::ifstream out(work + "/out.txt");
  std::string all((std::istreambuf_iterator<char>(out)), std::istreambuf_iterator<char>());
  auto at = all.find("agreement_pct = ");
  CHECK(at != std::string::npos && std::fabs(std::atof(all.c_str() + at + 16)) < 1e-9,
        "a run agrees with itself");

  std::ofstream(work + "/garbled.txt") << "0 1e-9 0\n5e-9 x 0\n";
  CHECK(run_tool("agree " + model_file + " " + work + "/garbled.txt --step 1e-9") == 1,
        "agree fails on a garbled record");
}

std::string figure_text() {
  std::ifstream out(work + "/out.txt");
  return std::string((std::istreambuf_iterator<char>(out)), std::istreambuf_iterator<char>());
}

double figure(const std::string &all, const std::string &name) {
  auto at = all.find(name + " = ");
  return at == std::string::npos ? NAN : std::atof(all.c_str() + at + name.size() + 3);
}

void test_refstep_command(const std::string &text) {
  std::string good = work + "/refstep.params", records_file = work + "/refstep.txt";
  std::ofstream(good) << text;
  std::string common = "refstep " + good + " --code 3 --hold 5e-8 ";

  int status = run_tool(common + "--step 5e-10 --after 1.5e-7 --out " + records_file);
  std::string all = figure_text();
  auto records = status == 0 ? read_records(records_file) : std::vector<PairRecord>();
  CHECK(status == 0 && records.size() >= 31 &&
            std::fabs(figure(all, "refstep_first_error_ps") + 500.0) < 1.0 &&
            figure(all, "refstep_records") == records.size() &&
            std::fabs(records.front().error * 1e12 - figure(all, "refstep_first_error_ps")) < 1e-3,
        "refstep writes the records from the step on");
  CHECK(figure(all, "refstep_fall_37_ns") > 0.0 &&
            figure(all, "refstep_zero_cross_ns") > figure(all, "refstep_fall_37_ns") &&
            std::fabs(figure(all, "refstep_error_before_ps")) < 1.0 &&
            std::fabs(figure(all, "refstep_vd_v")) < 1e-3,
        "refstep prints its figures");
  CHECK(status == 0 && run_tool("agree " + records_file + " " + records_file + " --step 5e-10") == 0,
        "agree takes a refstep run over the whole window");

  status = run_tool(common + "--step 5e-10 --after 1.5e-7 --vd 0.1 --mode inphase --out " +
                    records_file);
  all = figure_text();
  CHECK(status == 0 && figure(all, "refstep_vd_v") == 0.1 &&
            std::fabs(figure(all, "refstep_vco_shift_mhz") + 36.0) < 0.01,
        "refstep locks at the given VD by moving the oscillator");

  CHECK(run_tool("refstep " + good + " --code 8 --hold 5e-8 --step 5e-10 --after 1.5e-7 --out " +
                 records_file) != 0,
        "refstep fails on a code out of range");
  CHECK(run_tool("refstep " + good + " --code 0 --hold 5e-8 --step 5e-10 --after 1.5e-7 --out " +
                 records_file) != 0,
        "refstep fails on a code that cannot reach 6.4 GHz");
  CHECK(run_tool(common + "--step 5e-10 --after 1.5e-7 --hold 0 --out " + records_file) != 0,
        "refstep fails on a zero hold");
  CHECK(run_tool(common + "--step 5e-10 --after -1e-7 --out " + records_file) != 0,
        "refstep fails on a negative after");
  CHECK(run_tool(common + "--step 5e-10 --after 1e-7 --out " + records_file) != 0,
        "refstep fails on an after under 150 ns");
  CHECK(run_tool(common + "--step 0 --after 1.5e-7 --out " + records_file) != 0,
        "refstep fails on a zero step");
  CHECK(run_tool(common + "--step 2.5e-9 --after 1.5e-7 --out " + records_file) != 0,
        "refstep fails on a step of half a period");
  CHECK(run_tool(common + "--after 1.5e-7 --out " + records_file) != 0,
        "refstep fails without a step");
  CHECK(run_tool(common + "--step 5e-10 --after 1.5e-7") != 0, "refstep fails without an output");
  CHECK(run_tool(common + "--step 5e-10 --after 1.5e-7 --mode sideways --out " + records_file) !=
            0,
        "refstep fails on an unknown mode");
}

} // namespace

int main(int argc, char **argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: test_model PLL_MODEL WORK_DIR\n");
    return 64;
  }
  tool = argv[1];
  work = argv[2];
  std::filesystem::create_directories(work);

  std::string text = parameter_text();
  Params p = parse_params(text, "plain");
  Params swapped = parse_params(parameter_text(-78.5e-6), "swapped");

  test_linalg();
  test_filter(p);
  test_textbook();
  test_frequency_step(p);
  test_pump_charge();
  test_lock_and_sign(p, swapped);
  test_comparator_ramp(p);
  test_preset(text);
  test_ramp();
  test_linear_answer();
  test_refstep(text);
  test_noise(p);
  test_worst_picking();
  test_parameter_errors(text);
  test_step_scope(text, p);
  test_command_line(text);
  test_refstep_command(text);

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
