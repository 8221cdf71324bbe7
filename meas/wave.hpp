// ----------------------------------------------------------------------------
// wave.hpp      ngspice wrdata tables and signal traces
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One file as read: the scale (time) is column 0
struct Table {
  std::string path;
  std::vector<std::string> names;
  std::vector<std::vector<double>> columns;

  std::size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

// A signal against time, piecewise linear between samples
struct Trace {
  std::string name;
  std::vector<double> time;
  std::vector<double> value;

  double start() const { return time.front(); }
  double stop() const { return time.back(); }
  double at(double t) const;
};

Table read_table(const std::string &path);
Trace trace(const Table &table, const std::string &signal);
double parse_number(const std::string &text, const std::string &what);
std::string format(double value);

} // namespace meas
