// ----------------------------------------------------------------------------
// main.cpp      Command line of the phase-domain loop model
// ----------------------------------------------------------------------------
#include "analysis.hpp"
#include "controller.hpp"
#include "params.hpp"
#include "scenarios.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace model;

namespace {

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

const char *usage =
    "usage: pll_model figures PARAMS\n"
    "       pll_model step PARAMS --code K --vd0 V --phase0 S --close T --switch T --stop T "
    "--out FILE\n"
    "       pll_model refstep PARAMS --code K --step S --hold T --after T [--vd V] "
    "[--mode differential|inphase] --out FILE\n"
    "       pll_model agree MODEL_FILE TRANSISTOR_FILE --step S\n"
    "       pll_model noise PARAMS --out FILE\n";

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------
struct Options {
  std::vector<std::string> positional;
  std::map<std::string, std::string> named;

  std::string text(const std::string &name) const {
    auto found = named.find(name);
    if (found == named.end())
      throw UsageError("missing option --" + name);
    return found->second;
  }

  double number(const std::string &name) const {
    std::string word = text(name);
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
      throw UsageError("option --" + name + ": not a number: " + word);
    return value;
  }
};

Options parse_options(int argc, char **argv, int first, const std::vector<std::string> &known) {
  Options options;
  for (int i = first; i < argc; ++i) {
    std::string word = argv[i];
    if (word.rfind("--", 0) == 0) {
      std::string name = word.substr(2);
      bool listed = false;
      for (const auto &k : known)
        listed = listed || k == name;
      if (!listed || i + 1 >= argc)
        throw UsageError("bad option " + word);
      options.named[name] = argv[++i];
    } else {
      options.positional.push_back(word);
    }
  }
  return options;
}

void print(const std::string &name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

void print_point(const std::string &prefix, const OperatingPoint &point) {
  print(prefix + "_code", point.code);
  print(prefix + "_vd", point.vd);
  print(prefix + "_temp_c", point.temperature);
  print(prefix + "_differential", point.mode == Mode::differential ? 1 : 0);
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------
int command_figures(const Options &options) {
  if (options.positional.size() != 1)
    throw UsageError("figures takes one parameter file");
  Params p = read_params(options.positional[0]);
  Oscillator oscillator(p);
  double target = target_frequency(p);
  bool failed = false;

  // Oscillator at both ends of the temperature range
  for (double temp : {-40.0, 105.0}) {
    std::string end = temp < 0 ? "cold" : "hot";
    int code = oscillator.nearest_code(target, temp);
    print("vco_code_" + end, code);
    print("vco_f0_" + end + "_ghz", oscillator.frequency(code, 0.0, temp) * 1e-9);
  }

  // Noise
  NoiseResult noise = phase_noise(p);
  std::printf("jitter_ps is an estimate from the block noise of the parameter file, "
              "not a transient result\n");
  print("jitter_ps", noise.jitter_s * 1e12);
  print("jitter_code", noise.code);
  print("jitter_vd", noise.vd);

  // Bandwidth and margin over the choosable codes
  Sweep sweep = sweep_operating_points(p);
  std::printf("codes judged (code at table temperature):");
  for (const auto &[code, temp] : sweep.codes)
    std::printf(" %d@%g", code, temp);
  std::printf("\n");
  print("bandwidth_min_mhz", sweep.bandwidth_min.value * 1e-6);
  print_point("bandwidth_min", sweep.bandwidth_min.point);
  print("bandwidth_max_mhz", sweep.bandwidth_max.value * 1e-6);
  print_point("bandwidth_max", sweep.bandwidth_max.point);
  print("phase_margin_deg", sweep.margin_min.value);
  print_point("phase_margin", sweep.margin_min.point);

  LoopGain gain(p);
  Margins nominal = margins(gain.open_loop({noise.code, p.temp, noise.vd, Mode::differential}));
  print("crossover_mhz", nominal.crossover_hz * 1e-6);

  // Temperature ramps
  if (!verilated_controller_built()) {
    std::fprintf(stderr, "pll_model: ramp_held cannot run, the Verilated controller is not "
                         "built into this binary\n");
    return 1;
  }
  bool held = true;
  for (const auto &ramp : run_ramps(p)) {
    print("ramp_" + ramp.name + "_code", ramp.code);
    print("ramp_" + ramp.name + "_residual_mhz", ramp.residual_hz * 1e-6);
    print("ramp_" + ramp.name + "_peak_vd", ramp.peak_vd);
    print("ramp_" + ramp.name + "_held", ramp.held ? 1 : 0);
    if (!ramp.held)
      std::printf("ramp %s failed: %s\n", ramp.name.c_str(), ramp.failure.c_str());
    if (!ramp.calibrated)
      failed = true;
    held = held && ramp.held;
  }
  print("ramp_held", held ? 1 : 0);
  return failed ? 1 : 0;
}

int command_step(const Options &options) {
  if (options.positional.size() != 1)
    throw UsageError("step takes one parameter file");
  Params p = read_params(options.positional[0], ParamScope::step);
  StepOptions step;
  double code = options.number("code");
  if (code != std::floor(code))
    throw UsageError("--code must be a whole number");
  step.code = static_cast<int>(code);
  step.vd0 = options.number("vd0");
  step.phase0 = options.number("phase0");
  step.close = options.number("close");
  step.switch_time = options.number("switch");
  step.stop = options.number("stop");
  auto records = run_step(p, step);
  write_records(options.text("out"), records);
  print("step_records", records.size());
  if (!records.empty()) {
    print("step_first_error_ps", records.front().error * 1e12);
    print("step_last_error_ps", records.back().error * 1e12);
    print("step_last_vd", records.back().vd);
  }
  return 0;
}

int command_refstep(const Options &options) {
  if (options.positional.size() != 1)
    throw UsageError("refstep takes one parameter file");
  Params p = read_params(options.positional[0], ParamScope::step);
  RefStepOptions refstep;
  double code = options.number("code");
  if (code != std::floor(code))
    throw UsageError("--code must be a whole number");
  refstep.code = static_cast<int>(code);
  refstep.step = options.number("step");
  refstep.hold = options.number("hold");
  refstep.after = options.number("after");
  if (options.named.count("vd"))
    refstep.vd = options.number("vd");
  if (options.named.count("mode")) {
    std::string mode = options.text("mode");
    if (mode == "differential")
      refstep.mode = Mode::differential;
    else if (mode == "inphase")
      refstep.mode = Mode::inphase;
    else
      throw UsageError("--mode must be differential or inphase");
  }
  std::string out = options.text("out");

  RefStep run = run_refstep(p, refstep);
  write_records(out, run.after);
  print("refstep_vd_v", run.vd);
  print("refstep_vco_shift_mhz", run.shift_hz * 1e-6);
  print("refstep_error_before_ps", run.before.back().error * 1e12);
  print("refstep_first_error_ps", run.after.front().error * 1e12);
  print("refstep_last_error_ps", run.after.back().error * 1e12);
  print("refstep_records", run.after.size());

  double crossing = sign_change_time(run.after);
  if (std::isnan(crossing))
    std::printf("refstep_zero_cross_ns is absent, the error keeps its sign over the run\n");
  else
    print("refstep_zero_cross_ns", crossing * 1e9);

  // Without the 37 % point the run cannot serve agree either.
  double fall = fall_time(run.after, 0.37 * std::fabs(refstep.step));
  if (std::isnan(fall)) {
    std::printf("refstep_fall_37_ns is absent, the error stays above 37 %% of the step\n");
    return 1;
  }
  print("refstep_fall_37_ns", fall * 1e9);
  return 0;
}

int command_agree(const Options &options) {
  if (options.positional.size() != 2)
    throw UsageError("agree takes two record files");
  auto model_run = read_records(options.positional[0]);
  auto reference = read_records(options.positional[1]);
  Agreement result = agree(model_run, reference, options.number("step"));
  print("agreement_rms_pct", result.rms_pct);
  print("agreement_fall_pct", result.fall_time_pct);
  print("agreement_pct", result.agreement_pct);
  return 0;
}

int command_noise(const Options &options) {
  if (options.positional.size() != 1)
    throw UsageError("noise takes one parameter file");
  Params p = read_params(options.positional[0]);
  NoiseResult noise = phase_noise(p);
  std::string path = options.text("out");
  FILE *file = std::fopen(path.c_str(), "w");
  if (!file)
    throw std::runtime_error(path + ": cannot write");

  // dBc/Hz at the 3.2 GHz output, from the phase PSD S as 10 log10(S / 2)
  auto dbc = [](double s) { return s > 0.0 ? 10.0 * std::log10(0.5 * s) : -400.0; };
  std::fprintf(file, "# estimate at 3.2 GHz, dBc/Hz\n");
  std::fprintf(file, "offset_hz vco pump filter bias reference divider total\n");
  for (const auto &row : noise.rows)
    std::fprintf(file, "%.6e %.2f %.2f %.2f %.2f %.2f %.2f %.2f\n", row.offset, dbc(row.vco),
                 dbc(row.pump), dbc(row.filter), dbc(row.bias), dbc(row.reference),
                 dbc(row.divider), dbc(row.total));
  if (std::fclose(file) != 0)
    throw std::runtime_error(path + ": write failed");
  print("jitter_ps", noise.jitter_s * 1e12);
  return 0;
}

} // namespace

int main(int argc, char **argv) {
  try {
    if (argc < 2)
      throw UsageError("no command");
    std::string command = argv[1];
    if (command == "figures")
      return command_figures(parse_options(argc, argv, 2, {}));
    if (command == "step")
      return command_step(parse_options(
          argc, argv, 2, {"code", "vd0", "phase0", "close", "switch", "stop", "out"}));
    if (command == "refstep")
      return command_refstep(parse_options(
          argc, argv, 2, {"code", "step", "hold", "after", "vd", "mode", "out"}));
    if (command == "agree")
      return command_agree(parse_options(argc, argv, 2, {"step"}));
    if (command == "noise")
      return command_noise(parse_options(argc, argv, 2, {"out"}));
    throw UsageError("unknown command " + command);
  } catch (const ParamError &error) {
    std::fprintf(stderr, "pll_model: %s\n", error.what());
    return 2;
  } catch (const UsageError &error) {
    std::fprintf(stderr, "pll_model: %s\n%s", error.what(), usage);
    return 64;
  } catch (const std::exception &error) {
    std::fprintf(stderr, "pll_model: %s\n", error.what());
    return 1;
  }
}
