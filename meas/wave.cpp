// ----------------------------------------------------------------------------
// wave.cpp      Reading wrdata files and picking signals
// ----------------------------------------------------------------------------
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

std::string format(double value) {
  std::ostringstream text;
  text.precision(10);
  text << value;
  return text.str();
}

// ----------------------------------------------------------------------------
// Numbers and lines
// ----------------------------------------------------------------------------
static bool is_number(const std::string &text, double &value) {
  char *end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end != text.c_str() && *end == '\0';
}

double parse_number(const std::string &text, const std::string &what) {
  double value;
  if (!is_number(text, value) || !std::isfinite(value))
    throw Error(what + ": not a finite number '" + text + "'");
  return value;
}

static std::vector<std::string> split(const std::string &line) {
  std::vector<std::string> words;
  std::size_t end = 0;
  while (true) {
    std::size_t begin = line.find_first_not_of(" \t\r", end);
    if (begin == std::string::npos)
      break;
    end = line.find_first_of(" \t\r", begin);
    words.push_back(line.substr(begin, end - begin));
  }
  return words;
}

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------
Table read_table(const std::string &path) {
  std::ifstream file(path);
  if (!file)
    throw Error(path + ": cannot open");

  Table table;
  table.path = path;
  std::string line;
  if (!std::getline(file, line) || (table.names = split(line)).size() < 2)
    throw Error(path + ": first line must name the scale and at least one vector");
  double value;
  if (is_number(table.names[0], value))
    throw Error(path + ": first line holds numbers, write it with wr_vecnames set");
  table.columns.resize(table.names.size());

  std::size_t number = 1;
  while (std::getline(file, line)) {
    ++number;
    auto words = split(line);
    if (words.empty())
      continue;
    std::string where = path + ":" + std::to_string(number);
    if (words.size() != table.names.size())
      throw Error(where + ": " + std::to_string(words.size()) + " fields, expected " +
                  std::to_string(table.names.size()));
    for (std::size_t column = 0; column < words.size(); ++column)
      table.columns[column].push_back(parse_number(words[column], where));

    auto &time = table.columns[0];
    if (time.size() > 1 && time[time.size() - 1] < time[time.size() - 2])
      throw Error(where + ": time goes backwards");
  }
  if (file.bad())
    throw Error(path + ": read error");
  if (table.rows() < 2)
    throw Error(path + ": fewer than two samples");
  return table;
}

// ----------------------------------------------------------------------------
// Signals
// ----------------------------------------------------------------------------
static const std::vector<double> *find_column(const Table &table, const std::string &name) {
  for (std::size_t column = 1; column < table.names.size(); ++column)
    if (table.names[column] == name)
      return &table.columns[column];
  return nullptr;
}

// A name holding '-' is taken whole when the file has it, else split at the
// first '-' whose two sides are both columns (v(vcp)-v(vcn)).
Trace trace(const Table &table, const std::string &signal) {
  Trace result;
  result.name = signal;
  result.time = table.columns[0];

  if (auto column = find_column(table, signal)) {
    result.value = *column;
    return result;
  }

  for (auto dash = signal.find('-'); dash != std::string::npos; dash = signal.find('-', dash + 1)) {
    auto plus = find_column(table, signal.substr(0, dash));
    auto minus = find_column(table, signal.substr(dash + 1));
    if (!plus || !minus)
      continue;
    result.value.resize(plus->size());
    std::transform(plus->begin(), plus->end(), minus->begin(), result.value.begin(),
                   [](double a, double b) { return a - b; });
    return result;
  }
  throw Error(table.path + ": no column '" + signal + "'");
}

// Value at t by linear interpolation, the later sample on a repeated time
double Trace::at(double t) const {
  if (t < start() || t > stop())
    throw Error(name + ": time " + format(t) + " is outside the data");
  auto upper = std::upper_bound(time.begin(), time.end(), t);
  if (upper == time.end())
    return value.back();
  std::size_t i = upper - time.begin();
  double span = time[i] - time[i - 1];
  return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

} // namespace meas
