// ----------------------------------------------------------------------------
// test_meas.cpp      Known-answer and failure tests of meas
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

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

// ----------------------------------------------------------------------------
// Running the tool
// ----------------------------------------------------------------------------
struct Result {
  int status;
  std::string out;
  std::string err;
};

Result run(const std::string &arguments) {
  std::string errors = work + "/stderr.txt";
  std::string command = tool + " " + arguments + " 2>" + errors;
  Result result{-1, "", ""};

  FILE *pipe = popen(command.c_str(), "r");
  if (!pipe)
    return result;
  char buffer[4096];
  std::size_t count;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
    result.out.append(buffer, count);
  result.status = pclose(pipe);

  std::ifstream file(errors);
  std::stringstream text;
  text << file.rdbuf();
  result.err = text.str();
  return result;
}

// Value of a "name = value" line, NaN when absent
double figure(const Result &result, const std::string &name) {
  std::istringstream lines(result.out);
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::string key, equals;
    double value;
    if (words >> key >> equals >> value && key == name && equals == "=")
      return value;
  }
  return std::nan("");
}

// Bare numbers, one a line
std::vector<double> values(const Result &result) {
  std::istringstream lines(result.out);
  std::vector<double> list;
  std::string line;
  while (std::getline(lines, line))
    if (line.find('=') == std::string::npos && !line.empty())
      list.push_back(std::stod(line));
  return list;
}

bool fails(const Result &result) {
  return result.status != 0 && result.out.empty() && !result.err.empty();
}

bool near(double value, double expected, double tolerance) {
  return std::abs(value - expected) <= tolerance;
}

// ----------------------------------------------------------------------------
// Writing signals
// ----------------------------------------------------------------------------
using Signal = std::function<double(double)>;

std::string write(const std::string &name, const std::vector<std::string> &columns,
                  const std::vector<double> &time, const std::vector<Signal> &signals) {
  std::string path = work + "/" + name;
  std::ofstream file(path);
  file << "time";
  for (const auto &column : columns)
    file << "  " << column;
  file << "\n";

  char number[32];
  for (double t : time) {
    std::snprintf(number, sizeof number, " %.15e", t);
    file << number;
    for (const auto &signal : signals) {
      std::snprintf(number, sizeof number, " %.15e", signal(t));
      file << number;
    }
    file << "\n";
  }
  return path;
}

// Uneven grid: the step wanders by 30% about its mean
std::vector<double> uneven_grid(double stop, double step) {
  std::vector<double> time;
  double t = 0;
  for (int k = 0; t < stop; ++k) {
    time.push_back(t);
    t += step * (1 + 0.3 * std::sin(0.7 * k));
  }
  time.push_back(stop);
  return time;
}

// Grid holding every corner of a periodic trapezoid plus a fill step
std::vector<double> pulse_grid(double stop, double period, std::vector<double> corners,
                               double step) {
  std::vector<double> time;
  for (double t = 0; t < stop; t += step)
    time.push_back(t);
  for (double start = 0; start < stop; start += period)
    for (double corner : corners)
      if (start + corner <= stop)
        time.push_back(start + corner);
  time.push_back(stop);
  std::sort(time.begin(), time.end());
  time.erase(std::unique(time.begin(), time.end(),
                         [](double a, double b) { return std::abs(a - b) < 1e-18; }),
             time.end());
  return time;
}

// Periodic trapezoid, 0 to height, edges of width edge centred on the
// 50% points at delay and delay + width
Signal trapezoid(double period, double delay, double width, double edge, double height) {
  return [=](double t) {
    double phase = std::fmod(t - delay + 10 * period, period);
    if (phase > (period + width) / 2)
      phase -= period;
    double rise = (phase + edge / 2) / edge;
    double fall = (width + edge / 2 - phase) / edge;
    return height * std::clamp(std::min(rise, fall), 0.0, 1.0);
  };
}

// ----------------------------------------------------------------------------
// Edges and frequency
// ----------------------------------------------------------------------------
void test_edges() {
  const double period = 5e-9;
  auto clock = trapezoid(period, 1e-9, period / 2, 30e-12, 1.2);
  auto inverse = [&](double t) { return 1.2 - clock(t); };
  auto time = pulse_grid(40e-9, period, {1e-9 - 15e-12, 1e-9 + 15e-12, 3.5e-9 - 15e-12,
                                         3.5e-9 + 15e-12}, 7.3e-12);
  auto path = write("clock.txt", {"v(tp)", "v(tn)"}, time, {clock, inverse});

  auto rise = values(run("edges " + path + " 'v(tp)' 0.6 rise --from 2e-9"));
  auto fall = values(run("edges " + path + " 'v(tp)' 0.6 fall --from 2e-9"));
  CHECK(rise.size() == 7 && near(rise[0], 6e-9, 1e-16) && near(rise[6], 36e-9, 1e-16),
        "edges: rising edges of a clock");
  CHECK(fall.size() == 8 && near(fall[0], 3.5e-9, 1e-16), "edges: falling edges of a clock");

  auto differential = values(run("edges " + path + " 'v(tp)-v(tn)' 0 rise --to 12e-9"));
  CHECK(differential.size() == 3 && near(differential[0], 1e-9, 1e-16) &&
            near(differential[2], 11e-9, 1e-16),
        "edges: difference of two columns");

  auto frequency = run("freq " + path + " 'v(tp)' 0.6 --from 2e-9 --to 30e-9");
  CHECK(near(values(frequency).at(0), 200e6, 1e-3), "freq: 200 MHz clock");

  auto sine = [](double t) { return 0.6 + 0.4 * std::sin(2 * pi * 6.4e9 * t); };
  auto fine = uneven_grid(3e-9, 1.3e-12);
  auto sine_path = write("sine_6g4.txt", {"v(tp)"}, fine, {sine});
  auto sine_frequency = values(run("freq " + sine_path + " 'v(tp)' 0.6"));
  CHECK(!sine_frequency.empty() && near(sine_frequency[0], 6.4e9, 6.4e9 * 1e-5),
        "freq: 6.4 GHz sine on an uneven grid");
}

// ----------------------------------------------------------------------------
// Single-bin DFT
// ----------------------------------------------------------------------------
void test_dft() {
  const double frequency = 200e6;
  const double from = 1.3e-9;
  const double phase = 0.7;

  // DC and a second harmonic are present to show the bin rejects them
  auto signal = [=](double t) {
    double angle = 2 * pi * frequency * (t - from);
    return 0.6 + 0.3 * std::cos(angle + phase) + 0.1 * std::cos(2 * angle - 1.1);
  };
  auto time = uneven_grid(60e-9, 5e-9 / 211.7);
  auto path = write("sine.txt", {"v(vd)"}, time, {signal});

  auto first = run("dft " + path + " 'v(vd)' 200e6 --from 1.3e-9 --cycles 10");
  CHECK(near(figure(first, "amplitude"), 0.3, 0.3e-3), "dft: amplitude of a sine");
  CHECK(near(figure(first, "phase_deg"), phase * 180 / pi, 0.05), "dft: phase of a sine");

  auto second = run("dft " + path + " 'v(vd)' 400e6 --from 1.3e-9 --cycles 20");
  CHECK(near(figure(second, "amplitude"), 0.1, 0.1e-3) &&
            near(figure(second, "phase_deg"), -1.1 * 180 / pi, 0.05),
        "dft: second harmonic");
}

// ----------------------------------------------------------------------------
// Charge and spur
// ----------------------------------------------------------------------------
void test_charge() {
  const double period = 5e-9;
  const double width = 100e-12;
  const double edge = 10e-12;
  const double current = 40e-6;

  auto up = trapezoid(period, 2e-9, width, edge, current);
  auto down = [&](double t) { return -0.5 * up(t); };
  auto time = pulse_grid(50e-9, period, {1.995e-9, 2.005e-9, 2.095e-9, 2.105e-9}, 37e-12);
  auto path = write("pump.txt", {"i(vup)", "i(vdn)"}, time, {up, down});

  auto up_charge = run("charge " + path + " 'i(vup)' 5e-9 --from 0.5e-9 --cycles 8");
  auto per_period = values(up_charge);
  CHECK(per_period.size() == 8 && near(per_period[3], current * width, 1e-21) &&
            near(figure(up_charge, "mean"), current * width, 1e-21),
        "charge: up pulse, 4 fC a period");

  auto down_charge = run("charge " + path + " 'i(vdn)' 5e-9 --from 0.5e-9 --cycles 8");
  CHECK(near(figure(down_charge, "mean"), -0.5 * current * width, 1e-21),
        "charge: down pulse is negative");

  // Rectangular pulse line: (2I/(m pi)) |sin(m pi tw/T)|, times the
  // trapezoid's edge term sinc(m pi tr/T)
  auto line = [&](int m) {
    double edge_term = std::sin(m * pi * edge / period) / (m * pi * edge / period);
    return 2 * current / (m * pi) * std::abs(std::sin(m * pi * width / period)) * edge_term;
  };
  auto spur = [](double kvco, double vm, double fm) {
    return 20 * std::log10(kvco * vm / (2 * fm)) - 6.02;
  };
  const double kvco = 400e6;
  const double z1 = 300;
  const double z2 = 80;

  auto result = run("spur " + path + " 'i(vup)' --kvco 400e6 --fref 200e6 --z1 300 --z2 80"
                    " --from 0.5e-9 --cycles 8");
  CHECK(near(figure(result, "im_fref"), line(1), line(1) * 1e-6) &&
            near(figure(result, "im_2fref"), line(2), line(2) * 1e-6),
        "spur: pump current lines at fref and 2 fref");
  double expected_fref = spur(kvco, line(1) * z1, 200e6);
  double expected_2fref = spur(kvco, line(2) * z2, 400e6);
  CHECK(near(figure(result, "spur_fref_dbc"), expected_fref, 0.01) &&
            near(figure(result, "spur_2fref_dbc"), expected_2fref, 0.01) &&
            near(figure(result, "spur_worst_dbc"), std::max(expected_fref, expected_2fref),
                 0.01),
        "spur: dBc from the pump current");

  // Voltage mode on a VD with 1 mV at fref and 0.2 mV at 2 fref
  auto vd = [](double t) {
    return 0.05 + 1e-3 * std::sin(2 * pi * 200e6 * t) + 0.2e-3 * std::cos(2 * pi * 400e6 * t);
  };
  auto vd_path = write("vd.txt", {"v(vcpo)", "v(vcno)"}, uneven_grid(30e-9, 11e-12),
                       {vd, [](double) { return 0.0; }});
  auto voltage = run("spur " + vd_path + " 'v(vcpo)-v(vcno)' --voltage --kvco 400e6"
                     " --fref 200e6 --from 2e-9 --cycles 5");
  CHECK(near(figure(voltage, "spur_fref_dbc"), spur(kvco, 1e-3, 200e6), 0.01) &&
            near(figure(voltage, "spur_2fref_dbc"), spur(kvco, 0.2e-3, 400e6), 0.01) &&
            near(figure(voltage, "spur_worst_dbc"), spur(kvco, 1e-3, 200e6), 0.01),
        "spur: dBc from the line voltage");
}

// ----------------------------------------------------------------------------
// Worst of a set
// ----------------------------------------------------------------------------
void test_worst() {
  auto high_first = run("worst max a=-40.5 b=-61");
  auto high_last = run("worst max b=-61 a=-40.5");
  CHECK(near(figure(high_first, "a"), -40.5, 0) && near(figure(high_last, "a"), -40.5, 0),
        "worst: max in both orders");

  auto low_first = run("worst min gain_lo=9.5 gain_hi=12");
  auto low_last = run("worst min gain_hi=12 gain_lo=9.5");
  CHECK(near(figure(low_first, "gain_lo"), 9.5, 0) && near(figure(low_last, "gain_lo"), 9.5, 0),
        "worst: min in both orders");
}

// ----------------------------------------------------------------------------
// Lock
// ----------------------------------------------------------------------------

// Feedback clock whose edge n is offset by error(n) from the reference edge n
std::string lock_file(const std::string &name, std::function<double(int)> error,
                      double fb_period) {
  const double period = 5e-9;
  const double edge = 30e-12;
  std::vector<double> time;
  for (double t = 0; t <= 120e-9; t += 10e-12)
    time.push_back(t);

  auto ref = trapezoid(period, 2e-9, period / 2, edge, 1.2);
  auto fb = [=](double t) {
    int n = static_cast<int>(std::floor((t - 2e-9) / fb_period + 0.5));
    double start = 2e-9 + n * fb_period + error(n);
    double phase = t - start;
    double rise = (phase + edge / 2) / edge;
    double fall = (fb_period / 2 + edge / 2 - phase) / edge;
    return 1.2 * std::clamp(std::min(rise, fall), 0.0, 1.0);
  };
  return write(name, {"v(ref)", "v(fb_clk)"}, time, {ref, fb});
}

void test_lock() {
  const std::string options = " --ref 'v(ref)' --fb 'v(fb_clk)' --level 0.6 --from 4e-9"
                              " --cycles 20";
  auto settle = [](double start) {
    return [=](int n) { return start * std::exp(-n / 6.0); };
  };

  auto lag = run("lock " + lock_file("lock_lag.txt", settle(40e-12), 5e-9) + options);
  CHECK(figure(lag, "edge_difference") == 0 && figure(lag, "phase_error_first") > 20e-12 &&
            figure(lag, "phase_error_shrinks") == 1 && figure(lag, "correction_sign") == 1,
        "lock: late feedback settling");

  auto lead = run("lock " + lock_file("lock_lead.txt", settle(-40e-12), 5e-9) + options);
  CHECK(figure(lead, "edge_difference") == 0 && figure(lead, "phase_error_first") < -20e-12 &&
            figure(lead, "phase_error_shrinks") == 1 && figure(lead, "correction_sign") == 1,
        "lock: early feedback settling");

  auto growing = [](int n) { return 5e-12 * std::exp(n / 6.0); };
  auto diverge = run("lock " + lock_file("lock_diverge.txt", growing, 5e-9) + options);
  CHECK(figure(diverge, "phase_error_shrinks") == 0 && figure(diverge, "correction_sign") == -1,
        "lock: growing error has the wrong sign");

  // 21 feedback periods in 20 reference periods
  auto slip = run("lock " + lock_file("lock_slip.txt", [](int) { return 0.0; }, 5e-9 * 20 / 21) +
                  options);
  CHECK(figure(slip, "ref_edges") == 20 && figure(slip, "edge_difference") == 1,
        "lock: one extra feedback edge");
}

// ----------------------------------------------------------------------------
// Lock rule
// ----------------------------------------------------------------------------
constexpr double judge_period = 5e-9;
constexpr double judge_closure = 1.2e-6;
const std::string judge_limits = " --bound 250e-12 --spread 2e-12 --c1-bound 0.5e-3";
const std::string c1_small = " --c1-change 0.01e-3";

using Errors = std::function<double(int)>;

// Errors in picoseconds at reference edge n = 0 .. count-1
std::vector<double> errors_ps(int count, Errors error) {
  std::vector<double> list;
  for (int n = 0; n < count; ++n)
    list.push_back(error(n));
  return list;
}

// Records as meas lock writes them, one a reference period from closure
std::string records_file(const std::string &name, const std::vector<double> &errors,
                         int edge_difference = 0) {
  std::string path = work + "/" + name;
  std::ofstream file(path);
  char line[64];
  for (std::size_t n = 0; n < errors.size(); ++n) {
    std::snprintf(line, sizeof line, "%.10g %.10g\n", judge_closure + n * judge_period,
                  errors[n] * 1e-12);
    file << line;
  }
  file << "ref_edges = " << errors.size() << "\n";
  file << "fb_edges = " << errors.size() + edge_difference << "\n";
  file << "edge_difference = " << edge_difference << "\n";
  return path;
}

Result judge(const std::string &path, const std::string &options) {
  return run("judge " + path + judge_limits + options);
}

bool has_note(const Result &result) { return result.out.find("note:") != std::string::npos; }

// Damped ring from +600 ps at closure, 120 records over 600 ns
double ring(int n) {
  double t = n * 5.0;
  return 600 * std::exp(-t / 60) * std::cos(2 * pi * t / 200);
}

// Ring with its first three records moved by shift
Errors shifted_ring(double shift) {
  return [=](int n) { return ring(n) + (n < 3 ? shift : 0); };
}

// Fall from +800 ps, then a tail of 20 records from -first to -last with a
// bump of height between
Errors flat_extremum(double first, double last, double height) {
  return [=](int n) {
    if (n < 40)
      return -first + (800 + first) * std::exp(-n / 5.0);
    double x = (n - 40) / 19.0;
    return -(first + (last - first) * x + height * std::sin(pi * x));
  };
}

// Rises from closure to its peak at 140 ns, keeps its sign, then decays
Errors same_sign_hump(double scale) {
  return [=](int n) {
    double t = n * 5.0;
    if (t <= 140)
      return scale * (300 + 120 * std::sin(pi * t / 280));
    return scale * 420 * std::exp(-(t - 140) / 50);
  };
}

// Falls through zero into a lobe of height a, then one of height b
Errors two_lobes(double a, double b) {
  return [=](int n) {
    if (n < 10)
      return 800 * (1 - n / 10.0);
    if (n < 30)
      return a * std::sin(pi * (n - 10) / 20);
    if (n < 50)
      return b * std::sin(pi * (n - 30) / 20);
    return 2 * std::exp(-(n - 50) / 10.0);
  };
}

void test_judge_tail() {
  auto ring_path = records_file("judge_ring.txt", errors_ps(120, ring));
  auto falling = judge(ring_path, "");
  CHECK(figure(falling, "locked") == 1 && figure(falling, "tail_falls") == 1 &&
            figure(falling, "slipped") == 0 && near(figure(falling, "first_error_ps"), 600, 1e-6),
        "judge: damped ring passes by falling");
  CHECK(figure(falling, "tail_settled") == 0 && has_note(falling),
        "judge: no C1 change, settling not judged and said so");

  auto falling_c1 = judge(ring_path, c1_small);
  CHECK(figure(falling_c1, "locked") == 1 && !has_note(falling_c1),
        "judge: damped ring with a C1 change");

  // settled plateau
  auto plateau = [](int n) {
    if (n < 40)
      return 4.61 + 195.39 * std::exp(-n / 4.0);
    return 4.61 + 0.02 * (n - 40) / 19.0;
  };
  auto plateau_path = records_file("judge_plateau.txt", errors_ps(60, plateau));

  auto settled = judge(plateau_path, c1_small);
  CHECK(figure(settled, "locked") == 1 && figure(settled, "tail_settled") == 1 &&
            figure(settled, "tail_falls") == 0 &&
            near(figure(settled, "tail_spread_ps"), 0.02, 1e-6),
        "judge: plateau at 4.62 ps passes by settling");
  CHECK(near(figure(settled, "peak_error_ps"), 4.63, 0.01),
        "judge: plateau peak is its own level");

  auto no_c1 = judge(plateau_path, "");
  CHECK(figure(no_c1, "locked") == 0 && figure(no_c1, "tail_settled") == 0 && has_note(no_c1),
        "judge: plateau fails without a C1 change");

  auto moving_c1 = judge(plateau_path, " --c1-change -1e-3");
  CHECK(figure(moving_c1, "locked") == 0 && figure(moving_c1, "tail_settled") == 0,
        "judge: plateau fails on a 1 mV C1 change");

  // flat extremum, and both orders of unequal ends
  struct Bump {
    const char *name;
    double first;
    double last;
    double height;
  };
  for (Bump bump : {Bump{"symmetric", 100, 100, 8}, Bump{"ends rising", 100, 104, 6},
                    Bump{"ends falling", 104, 100, 6}}) {
    std::string label = std::string("judge: flat extremum in the tail fails, ") + bump.name;
    auto errors = errors_ps(60, flat_extremum(bump.first, bump.last, bump.height));
    auto result = judge(records_file("judge_bump.txt", errors), c1_small);
    CHECK(figure(result, "locked") == 0 && figure(result, "tail_falls") == 0 &&
              figure(result, "tail_settled") == 0 &&
              near(figure(result, "tail_first_ps"), -bump.first, 1e-6) &&
              near(figure(result, "tail_worst_ps"), -108, 0.5) &&
              near(figure(result, "peak_error_ps"), -108, 0.5),
          label.c_str());
  }

  // slow rise
  auto rise = [](int n) {
    if (n < 40)
      return 20 + 280 * std::exp(-n / 5.0);
    return 20 + 20 * (n - 40) / 19.0;
  };
  auto rising = judge(records_file("judge_rise.txt", errors_ps(60, rise)), c1_small);
  CHECK(figure(rising, "locked") == 0 && figure(rising, "tail_falls") == 0 &&
            figure(rising, "tail_settled") == 0 && near(figure(rising, "tail_last_ps"), 40, 1e-6),
        "judge: slow rise from 20 to 40 ps fails");

  // equal ends through zero
  auto through_zero = [](int n) {
    if (n < 40)
      return 10 + 190 * std::exp(-n / 5.0);
    return 10 * std::cos(pi * (n - 40) / 19.0);
  };
  auto crossing = judge(records_file("judge_crossing.txt", errors_ps(60, through_zero)), c1_small);
  CHECK(near(figure(crossing, "tail_last_ps"), -10, 1e-9) && figure(crossing, "tail_falls") == 0 &&
            figure(crossing, "locked") == 0,
        "judge: tail from +10 ps to -10 ps does not fall");

  // still falling, but outside the bound where the tail starts
  auto slow_fall = [](int n) { return 2000 * std::exp(-n / 10.0); };
  auto outside = judge(records_file("judge_outside.txt", errors_ps(25, slow_fall)), "");
  CHECK(figure(outside, "tail_falls") == 1 && figure(outside, "tail_worst_ps") > 250 &&
            figure(outside, "locked") == 0,
        "judge: tail falling from outside the bound fails");
}

void test_judge_slip() {
  auto lost_edge = judge(records_file("judge_lost.txt", errors_ps(120, ring), -1), c1_small);
  CHECK(figure(lost_edge, "slipped") == 1 && figure(lost_edge, "slip_count") == 0 &&
            figure(lost_edge, "locked") == 0,
        "judge: edge difference of -1 fails");

  const double ring_peak = figure(judge(records_file("judge_ring.txt", errors_ps(120, ring)), ""),
                                  "peak_error_ps");
  auto jump = judge(records_file("judge_jump.txt", errors_ps(120, shifted_ring(5000))), c1_small);
  CHECK(figure(jump, "slipped") == 1 && figure(jump, "slip_count") == 1 &&
            figure(jump, "locked") == 0 && figure(jump, "peak_error_ps") == ring_peak,
        "judge: jump of one period between records fails");

  auto over_half = records_file("judge_over.txt", errors_ps(120, shifted_ring(2600)));
  auto under_half = judge(records_file("judge_under.txt", errors_ps(120, shifted_ring(2400))), "");
  CHECK(figure(judge(over_half, ""), "slip_count") == 1 &&
            figure(under_half, "slip_count") == 0 && figure(under_half, "locked") == 1,
        "judge: jumps just over and under half a period");
  CHECK(figure(judge(over_half, " --period 10e-9"), "slip_count") == 0,
        "judge: half period follows --period");
}

void test_judge_hump() {
  // undershoot of the damped ring, at the extremum of exp(-t/60) cos(w t)
  const double omega = 2 * pi / 200;
  const double ring_time = (pi - std::atan(1 / (omega * 60))) / omega;
  const double ring_peak = 600 * std::exp(-ring_time / 60) * std::cos(omega * ring_time);
  auto falling = judge(records_file("judge_ring.txt", errors_ps(120, ring)), "");
  CHECK(near(figure(falling, "peak_error_ps"), ring_peak, 2) &&
            near(figure(falling, "peak_time_ns"), ring_time, 2.5),
        "judge: damped ring undershoot near -130 ps at 85 ns");

  auto hump = judge(records_file("judge_hump.txt", errors_ps(120, same_sign_hump(1))), c1_small);
  CHECK(near(figure(hump, "peak_error_ps"), 420, 2) &&
            near(figure(hump, "peak_time_ns"), 140, 0.01) && figure(hump, "locked") == 0 &&
            figure(hump, "tail_falls") == 1,
        "judge: +300 ps rising to +420 ps at 140 ns fails");

  auto hump_path = records_file("judge_hump_small.txt", errors_ps(120, same_sign_hump(0.65)));
  auto small_hump = judge(hump_path, c1_small);
  CHECK(near(figure(small_hump, "first_error_ps"), 195, 1e-6) &&
            near(figure(small_hump, "peak_error_ps"), 273, 2) && figure(small_hump, "locked") == 0,
        "judge: closure inside the bound, hump of its sign outside");

  // after 200 ns the error only falls, so the peak is the last record
  auto late = judge(hump_path, c1_small + " --from 1.3975e-6");
  CHECK(near(figure(late, "peak_time_ns"), 395, 0.01) &&
            near(figure(late, "peak_error_ps"), 0.65 * 420 * std::exp(-455 / 50.0), 1e-4) &&
            figure(late, "locked") == 1,
        "judge: records before --from ignored, never stops falling");

  auto repeated = [](int n) { return n < 3 ? 300 - 100 * n : 100 * std::exp(-(n - 3) / 5.0); };
  auto pause = judge(records_file("judge_pause.txt", errors_ps(30, repeated)), "");
  CHECK(near(figure(pause, "peak_error_ps"), 100, 1e-6) &&
            near(figure(pause, "peak_time_ns"), 10, 0.01),
        "judge: fall stops at an equal error");

  // larger lobe in either order
  auto later = judge(records_file("judge_lobes.txt", errors_ps(80, two_lobes(-180, 200))), "");
  auto earlier = judge(records_file("judge_lobes.txt", errors_ps(80, two_lobes(-200, 180))), "");
  auto equal = judge(records_file("judge_lobes.txt", errors_ps(80, two_lobes(-200, 200))), "");
  CHECK(near(figure(later, "peak_error_ps"), 200, 1e-6) &&
            near(figure(later, "peak_time_ns"), 200, 0.01) && figure(later, "locked") == 1,
        "judge: peak +200 ps after a -180 ps lobe");
  CHECK(near(figure(earlier, "peak_error_ps"), -200, 1e-6) &&
            near(figure(earlier, "peak_time_ns"), 100, 0.01) && figure(earlier, "locked") == 1,
        "judge: peak -200 ps before a +180 ps lobe");
  CHECK(near(figure(equal, "peak_error_ps"), -200, 1e-6), "judge: first of two equal lobes");
}

void test_judge_records() {
  const std::string lock_options = " --ref 'v(ref)' --fb 'v(fb_clk)' --level 0.6 --from 4e-9"
                                   " --cycles 20";
  auto settle = [](int n) { return 40e-12 * std::exp(-n / 6.0); };
  auto measured = run("lock " + lock_file("judge_lock.txt", settle, 5e-9) + lock_options);
  std::string measured_path = work + "/judge_lock_records.txt";
  std::ofstream(measured_path) << measured.out;
  auto chained = judge(measured_path, " --tail 10");
  CHECK(chained.status == 0 && figure(chained, "locked") == 1 &&
            figure(chained, "first_error_ps") > 20,
        "judge: records from meas lock");

  // 40 ring records with one extra line after record 30
  auto ring_errors = errors_ps(120, ring);
  auto spoil = [&](const std::string &name, const std::string &extra, bool marked = true) {
    std::string path = work + "/" + name;
    std::ofstream file(path);
    for (int n = 0; n < 40; ++n) {
      file << judge_closure + n * judge_period << " " << ring_errors[n] * 1e-12 << "\n";
      if (n == 30)
        file << extra << "\n";
    }
    file << "ref_edges = 40\nfb_edges = 40\n";
    if (marked)
      file << "edge_difference = 0\n";
    return path;
  };
  CHECK(judge(spoil("judge_blank.txt", ""), "").status == 0, "judge: blank line is skipped");
  CHECK(fails(judge(spoil("judge_garbled.txt", "1.3555e-06 1.2e-13x"), "")),
        "judge fails: garbled record");
  CHECK(fails(judge(spoil("judge_stray.txt", "warning: lost feedback"), "")),
        "judge fails: stray line");
  CHECK(fails(judge(spoil("judge_figure.txt", "fb_edges = none"), "")),
        "judge fails: figure that is not a number");
  CHECK(fails(judge(spoil("judge_unmarked.txt", "", false), "")),
        "judge fails: no edge_difference line");

  std::vector<double> shortest(ring_errors.begin(), ring_errors.begin() + 22);
  std::vector<double> too_short(ring_errors.begin(), ring_errors.begin() + 21);
  CHECK(judge(records_file("judge_22.txt", shortest), "").status == 0,
        "judge: tail plus two records is enough");
  CHECK(fails(judge(records_file("judge_21.txt", too_short), "")), "judge fails: too few records");

  auto path = records_file("judge_ring.txt", ring_errors);
  CHECK(fails(run("judge " + path + " --spread 2e-12")), "judge fails: no --bound");
  CHECK(fails(run("judge " + path + " --bound 250e-12")), "judge fails: no --spread");
  CHECK(fails(run("judge " + path + " --bound 250e-12 --spread 2e-12 --c1-change 1e-5")),
        "judge fails: --c1-change without --c1-bound");
  CHECK(fails(run("judge " + work + "/absent.txt" + judge_limits)), "judge fails: missing file");
}

// ----------------------------------------------------------------------------
// Bad input
// ----------------------------------------------------------------------------
void test_failures() {
  Signal sine = [](double t) { return std::sin(2 * pi * 200e6 * t); };
  auto good = write("good.txt", {"v(a)"}, uneven_grid(20e-9, 10e-12), {sine});

  CHECK(fails(run("freq " + work + "/absent.txt 'v(a)' 0")), "fails: missing file");
  CHECK(fails(run("freq " + good + " 'v(b)' 0")), "fails: missing column");
  CHECK(fails(run("dft " + good + " 'v(a)-v(b)' 200e6 --from 0 --cycles 2")),
        "fails: missing column in a difference");

  auto garbled = work + "/garbled.txt";
  {
    std::ofstream file(garbled);
    file << "time v(a)\n0 0\n1e-10 0.5\n2e-10 0.9x\n3e-10 0.1\n4e-10 -0.5\n";
  }
  CHECK(fails(run("freq " + garbled + " 'v(a)' 0")), "fails: garbled number");

  auto short_line = work + "/short_line.txt";
  {
    std::ofstream file(short_line);
    file << "time v(a) v(b)\n0 0 1\n1e-10 0.5\n2e-10 0.9 1\n";
  }
  CHECK(fails(run("edges " + short_line + " 'v(a)' 0.2 rise")), "fails: missing field");

  auto backwards = work + "/backwards.txt";
  {
    std::ofstream file(backwards);
    file << "time v(a)\n0 0\n2e-10 1\n1e-10 0\n3e-10 1\n";
  }
  CHECK(fails(run("edges " + backwards + " 'v(a)' 0.5 rise")), "fails: time goes backwards");

  CHECK(fails(run("dft " + good + " 'v(a)' 200e6 --from 15e-9 --cycles 2")),
        "fails: window past the data");
  CHECK(fails(run("freq " + good + " 'v(a)' 2")), "fails: no edges at the level");
  CHECK(fails(run("worst max a=1 b=nan")), "fails: worst of a non-number");
}

} // namespace

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------
int main(int argc, char **argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: test_meas MEAS_BINARY WORK_DIRECTORY\n");
    return 2;
  }
  tool = argv[1];
  work = argv[2];
  std::filesystem::create_directories(work);

  test_edges();
  test_dft();
  test_charge();
  test_worst();
  test_lock();
  test_judge_tail();
  test_judge_slip();
  test_judge_hump();
  test_judge_records();
  test_failures();

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
