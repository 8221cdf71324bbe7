// ----------------------------------------------------------------------------
// params.hpp      Corner parameter file of the loop model
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct ParamError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr int band_codes = 8;

// Values that follow temperature, one a table temperature
struct PumpSet {
  double up1, dn1, up2, dn2;
};

struct Params {
  std::string corner;
  std::string process;
  double vdd = 0, temp = 0, fref = 0;
  int divide = 0;

  std::vector<double> vco_vd;
  std::vector<double> vco_temps;
  // frequency[temperature index][code][vd index]
  std::vector<std::vector<std::vector<double>>> vco_f;

  std::vector<PumpSet> pumps;
  std::vector<double> cmp_hi, cmp_lo;

  double pfd_reset_s = 0, pfd_delay_s = 0;
  double preset_step_v = 0;

  double filter_rz = 0, filter_c1 = 0, filter_ccm = 0;
  double filter_r3 = 0, filter_c3 = 0, filter_r4 = 0, filter_c4 = 0;
  double filter_cline = 0, filter_cdiff = 0;
  double cmfb_gain = 0, cmfb_tau_s = 0;

  std::vector<double> noise_freq;
  std::vector<double> noise_vco_dbc;
  std::vector<double> noise_vd_cp, noise_vd_lf, noise_vd_bias;
  std::vector<double> noise_ref_s2hz, noise_div_s2hz;
};

// Keys a command needs. A step run reads no noise keys, and its tables may
// hold the corner's own temperature alone.
enum class ParamScope { full, step };

// Reads and checks a parameter file. Throws ParamError on a missing key,
// a garbled number or oscillator tables without -40 and 105 C (without the
// corner's temperature for a step run).
Params read_params(const std::string &path, ParamScope scope = ParamScope::full);
Params parse_params(const std::string &text, const std::string &origin,
                    ParamScope scope = ParamScope::full);

// Temperature label as printed in keys (t-40, t27, t105)
std::string temperature_label(double temperature);

} // namespace model
