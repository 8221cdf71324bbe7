// ----------------------------------------------------------------------------
// params.cpp      Corner parameter file of the loop model
// ----------------------------------------------------------------------------
#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace model {

namespace {

using Table = std::map<std::string, std::vector<std::string>>;

struct Reader {
  const Table &table;
  const std::string &origin;

  const std::vector<std::string> &words(const std::string &key) const {
    auto found = table.find(key);
    if (found == table.end())
      throw ParamError(origin + ": missing key " + key);
    return found->second;
  }

  double number(const std::string &key, const std::string &word) const {
    const char *begin = word.c_str();
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
      throw ParamError(origin + ": key " + key + ": not a number: " + word);
    return value;
  }

  std::vector<double> numbers(const std::string &key, std::size_t least,
                              std::size_t most) const {
    const auto &list = words(key);
    if (list.size() < least || list.size() > most)
      throw ParamError(origin + ": key " + key + ": expected " + std::to_string(least) +
                       (most != least ? " or more" : "") + " values, found " +
                       std::to_string(list.size()));
    std::vector<double> values;
    for (const auto &word : list)
      values.push_back(number(key, word));
    return values;
  }

  double scalar(const std::string &key) const { return numbers(key, 1, 1)[0]; }

  std::string word(const std::string &key) const {
    const auto &list = words(key);
    if (list.size() != 1)
      throw ParamError(origin + ": key " + key + ": expected one word");
    return list[0];
  }
};

void require_positive(const std::string &origin, const std::string &key, double value) {
  if (!(value > 0.0))
    throw ParamError(origin + ": key " + key + ": must be positive");
}

} // namespace

std::string temperature_label(double temperature) {
  std::ostringstream text;
  text << "t" << static_cast<long>(std::lround(temperature));
  return text.str();
}

Params parse_params(const std::string &text, const std::string &origin, ParamScope scope) {
  Table table;
  std::istringstream lines(text);
  std::string line;
  int number = 0;

  // Key and value lines
  while (std::getline(lines, line)) {
    ++number;
    auto hash = line.find('#');
    if (hash != std::string::npos)
      line.erase(hash);
    if (line.find_first_not_of(" \t\r") == std::string::npos)
      continue;
    auto equals = line.find('=');
    if (equals == std::string::npos)
      throw ParamError(origin + ":" + std::to_string(number) + ": no '=' in line");
    std::istringstream left(line.substr(0, equals));
    std::string key, extra;
    left >> key;
    if (key.empty() || (left >> extra))
      throw ParamError(origin + ":" + std::to_string(number) + ": bad key");
    std::istringstream right(line.substr(equals + 1));
    std::vector<std::string> values;
    std::string word;
    while (right >> word)
      values.push_back(word);
    if (values.empty())
      throw ParamError(origin + ":" + std::to_string(number) + ": key " + key + " has no value");
    if (table.count(key))
      throw ParamError(origin + ":" + std::to_string(number) + ": key " + key + " repeated");
    table[key] = values;
  }

  Reader read{table, origin};
  Params p;

  // Corner
  p.corner = read.word("corner");
  p.process = read.word("process");
  p.vdd = read.scalar("vdd");
  p.temp = read.scalar("temp");
  p.fref = read.scalar("fref");
  double divide = read.scalar("divide");
  if (divide < 1 || divide != std::floor(divide))
    throw ParamError(origin + ": key divide: must be a whole number");
  p.divide = static_cast<int>(divide);
  require_positive(origin, "fref", p.fref);

  // Oscillator tables
  p.vco_vd = read.numbers("vco_vd", 5, 5);
  for (std::size_t i = 1; i < p.vco_vd.size(); ++i)
    if (!(p.vco_vd[i] > p.vco_vd[i - 1]))
      throw ParamError(origin + ": key vco_vd: must rise");
  bool step = scope == ParamScope::step;
  p.vco_temps = read.numbers("vco_temps", step ? 1 : 2, 3);
  bool cold = false, hot = false, own = false;
  for (double t : p.vco_temps) {
    cold = cold || t == -40.0;
    hot = hot || t == 105.0;
    own = own || t == p.temp;
  }
  if (step && !own)
    throw ParamError(origin + ": key vco_temps: the oscillator tables must hold the corner's "
                              "temperature");
  if (!step && (!cold || !hot))
    throw ParamError(origin + ": key vco_temps: the oscillator tables must hold both -40 and "
                              "105 C");
  for (std::size_t i = 1; i < p.vco_temps.size(); ++i)
    if (!(p.vco_temps[i] > p.vco_temps[i - 1]))
      throw ParamError(origin + ": key vco_temps: must rise");

  for (double t : p.vco_temps) {
    std::string label = temperature_label(t);
    std::vector<std::vector<double>> codes;
    for (int code = 0; code < band_codes; ++code) {
      auto row = read.numbers("vco_f_c" + std::to_string(code) + "_" + label, 5, 5);
      for (double f : row)
        require_positive(origin, "vco_f_c" + std::to_string(code) + "_" + label, f);
      codes.push_back(row);
    }
    p.vco_f.push_back(codes);

    PumpSet pump;
    pump.up1 = read.scalar("icp_up1_" + label);
    pump.dn1 = read.scalar("icp_dn1_" + label);
    pump.up2 = read.scalar("icp_up2_" + label);
    pump.dn2 = read.scalar("icp_dn2_" + label);
    p.pumps.push_back(pump);
    p.cmp_hi.push_back(read.scalar("cmp_hi_" + label));
    p.cmp_lo.push_back(read.scalar("cmp_lo_" + label));
  }

  // The tables are interpolated between two temperatures, so a single one
  // is repeated 1 C above itself.
  if (p.vco_temps.size() == 1) {
    p.vco_temps.push_back(p.vco_temps[0] + 1.0);
    p.vco_f.push_back(p.vco_f[0]);
    p.pumps.push_back(p.pumps[0]);
    p.cmp_hi.push_back(p.cmp_hi[0]);
    p.cmp_lo.push_back(p.cmp_lo[0]);
  }

  // Phase detectors
  p.pfd_reset_s = read.scalar("pfd_reset_s");
  p.pfd_delay_s = read.scalar("pfd_delay_s");

  // A file without the key takes the drawn ladder step of VDD/48, because
  // the fitted step comes from the loop bench and older files lack it.
  p.preset_step_v = table.count("preset_step_v") ? read.scalar("preset_step_v") : p.vdd / 48.0;
  require_positive(origin, "preset_step_v", p.preset_step_v);

  // Filter and common-mode loop
  p.filter_rz = read.scalar("filter_rz");
  p.filter_c1 = read.scalar("filter_c1");
  p.filter_ccm = read.scalar("filter_ccm");
  p.filter_r3 = read.scalar("filter_r3");
  p.filter_c3 = read.scalar("filter_c3");
  p.filter_r4 = read.scalar("filter_r4");
  p.filter_c4 = read.scalar("filter_c4");
  p.filter_cline = read.scalar("filter_cline");
  p.filter_cdiff = read.scalar("filter_cdiff");
  p.cmfb_gain = read.scalar("cmfb_gain");
  p.cmfb_tau_s = read.scalar("cmfb_tau_s");
  for (const char *key : {"filter_rz", "filter_c1", "filter_ccm", "filter_r3", "filter_c3",
                          "filter_r4", "filter_c4", "filter_cline", "cmfb_tau_s"})
    require_positive(origin, key, read.scalar(key));

  // Noise
  if (step)
    return p;
  p.noise_freq = read.numbers("noise_freq", 13, 1000);
  std::size_t points = p.noise_freq.size();
  for (std::size_t i = 0; i < points; ++i) {
    require_positive(origin, "noise_freq", p.noise_freq[i]);
    if (i > 0 && !(p.noise_freq[i] > p.noise_freq[i - 1]))
      throw ParamError(origin + ": key noise_freq: must rise");
  }
  if (p.noise_freq.front() > 1e4 * 1.001 || p.noise_freq.back() < 1e8 * 0.999)
    throw ParamError(origin + ": key noise_freq: must span 1e4 to 1e8 Hz");
  p.noise_vco_dbc = read.numbers("noise_vco_dbc", points, points);
  p.noise_vd_cp = read.numbers("noise_vd_cp_v2hz", points, points);
  p.noise_vd_lf = read.numbers("noise_vd_lf_v2hz", points, points);
  p.noise_vd_bias = read.numbers("noise_vd_bias_v2hz", points, points);
  p.noise_ref_s2hz = read.numbers("noise_ref_s2hz", points, points);
  p.noise_div_s2hz = read.numbers("noise_div_s2hz", points, points);
  return p;
}

Params read_params(const std::string &path, ParamScope scope) {
  std::ifstream file(path);
  if (!file)
    throw ParamError(path + ": cannot open");
  std::stringstream text;
  text << file.rdbuf();
  return parse_params(text.str(), path, scope);
}

} // namespace model
