// ----------------------------------------------------------------------------
// main.cpp      Command line of the meas tool
// ----------------------------------------------------------------------------
#include "measure.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace meas;

namespace {

const char *usage =
    "usage:\n"
    "  meas edges  FILE SIGNAL LEVEL rise|fall [--from T] [--to T]\n"
    "  meas freq   FILE SIGNAL LEVEL [--from T] [--to T]\n"
    "  meas dft    FILE SIGNAL FREQ --from T0 --cycles N\n"
    "  meas charge FILE SIGNAL PERIOD --from T0 --cycles N\n"
    "  meas spur   FILE SIGNAL --kvco HZ_PER_V --fref HZ --from T0 --cycles N\n"
    "              (--z1 OHM --z2 OHM | --voltage)\n"
    "  meas worst  max|min NAME=VALUE ...\n"
    "  meas lock   FILE --ref SIGNAL --fb SIGNAL --level V --from T --cycles N\n"
    "  meas judge  RECORDS --bound S --spread S [--tail N] [--period S] [--from T]\n"
    "              [--c1-change V --c1-bound V]\n";

// ----------------------------------------------------------------------------
// Arguments
// ----------------------------------------------------------------------------
class Arguments {
public:
  Arguments(int argc, char **argv, const std::set<std::string> &valued,
            const std::set<std::string> &flags) {
    for (int i = 2; i < argc; ++i) {
      std::string word = argv[i];
      if (word.rfind("--", 0) != 0) {
        positional.push_back(word);
        continue;
      }
      std::string name = word.substr(2);
      if (flags.count(name)) {
        options[name] = "";
      } else if (valued.count(name)) {
        if (i + 1 >= argc)
          throw Error("option --" + name + " needs a value");
        options[name] = argv[++i];
      } else {
        throw Error("unknown option " + word);
      }
    }
  }

  void expect(std::size_t count) const {
    if (positional.size() != count)
      throw Error("expected " + std::to_string(count) + " arguments, got " +
                  std::to_string(positional.size()));
  }

  bool has(const std::string &name) const { return options.count(name) != 0; }

  double number(const std::string &name) const {
    if (!has(name))
      throw Error("option --" + name + " is required");
    return parse_number(options.at(name), "--" + name);
  }

  double number(const std::string &name, double fallback) const {
    return has(name) ? number(name) : fallback;
  }

  int count(const std::string &name) const {
    double value = number(name);
    if (value < 1 || value > 1e8 || value != std::floor(value))
      throw Error("--" + name + " must be a positive whole number");
    return static_cast<int>(value);
  }

  std::string text(const std::string &name) const {
    if (!has(name))
      throw Error("option --" + name + " is required");
    return options.at(name);
  }

  std::vector<std::string> positional;

private:
  std::map<std::string, std::string> options;
};

void print(const std::string &name, double value) {
  std::printf("%s = %.10g\n", name.c_str(), value);
}

void print(double value) { std::printf("%.10g\n", value); }

constexpr double forever = std::numeric_limits<double>::infinity();

// ----------------------------------------------------------------------------
// Lock records
// ----------------------------------------------------------------------------
struct LockFile {
  std::vector<Record> records;
  std::optional<double> edge_difference;
};

// Output of meas lock: "time error" lines, then "name = value" lines
LockFile read_lock_file(const std::string &path) {
  std::ifstream file(path);
  if (!file)
    throw Error(path + ": cannot open");

  LockFile result;
  std::string line;
  std::size_t number = 0;
  while (std::getline(file, line)) {
    ++number;
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
      words.push_back(word);
    if (words.empty())
      continue;
    std::string where = path + ":" + std::to_string(number);

    if (words.size() == 2) {
      Record record{parse_number(words[0], where), parse_number(words[1], where)};
      if (!result.records.empty() && record.time < result.records.back().time)
        throw Error(where + ": time goes backwards");
      result.records.push_back(record);
    } else if (words.size() == 3 && words[1] == "=") {
      double value = parse_number(words[2], where);
      if (words[0] != "edge_difference")
        continue;
      if (result.edge_difference)
        throw Error(where + ": second edge_difference line");
      if (value != std::floor(value))
        throw Error(where + ": edge_difference is not a whole number");
      result.edge_difference = value;
    } else {
      throw Error(where + ": neither a 'time error' record nor a 'name = value' line");
    }
  }
  if (file.bad())
    throw Error(path + ": read error");
  if (!result.edge_difference)
    throw Error(path + ": no edge_difference line");
  return result;
}

// ----------------------------------------------------------------------------
// Subcommands
// ----------------------------------------------------------------------------
void edges(int argc, char **argv) {
  Arguments args(argc, argv, {"from", "to"}, {});
  args.expect(4);
  auto wave = trace(read_table(args.positional[0]), args.positional[1]);
  double level = parse_number(args.positional[2], "LEVEL");

  Slope slope;
  if (args.positional[3] == "rise")
    slope = Slope::rise;
  else if (args.positional[3] == "fall")
    slope = Slope::fall;
  else
    throw Error("slope must be rise or fall, not '" + args.positional[3] + "'");

  auto times = crossings(wave, level, slope, args.number("from", -forever),
                         args.number("to", forever));
  if (times.empty())
    throw Error(wave.name + ": no " + args.positional[3] + " edge in the window");
  for (double t : times)
    print(t);
}

void freq(int argc, char **argv) {
  Arguments args(argc, argv, {"from", "to"}, {});
  args.expect(3);
  auto wave = trace(read_table(args.positional[0]), args.positional[1]);
  double level = parse_number(args.positional[2], "LEVEL");
  print(mean_frequency(wave, level, args.number("from", -forever), args.number("to", forever)));
}

void dft(int argc, char **argv) {
  Arguments args(argc, argv, {"from", "cycles"}, {});
  args.expect(3);
  auto wave = trace(read_table(args.positional[0]), args.positional[1]);
  double frequency = parse_number(args.positional[2], "FREQ");

  auto bin = fourier_bin(wave, frequency, args.number("from"), args.count("cycles"));
  print("amplitude", bin.amplitude);
  print("phase_deg", bin.phase * 180 / 3.14159265358979323846);
}

void charge(int argc, char **argv) {
  Arguments args(argc, argv, {"from", "cycles"}, {});
  args.expect(3);
  auto wave = trace(read_table(args.positional[0]), args.positional[1]);
  double period = parse_number(args.positional[2], "PERIOD");

  auto charges = period_charges(wave, period, args.number("from"), args.count("cycles"));
  double sum = 0;
  for (double q : charges) {
    print(q);
    sum += q;
  }
  print("mean", sum / charges.size());
}

// Current mode scales the pump current's bins by |Z(fm)|, voltage mode takes
// the bins of the oscillator-side VD as they are.
void spur(int argc, char **argv) {
  Arguments args(argc, argv, {"kvco", "fref", "z1", "z2", "from", "cycles"}, {"voltage"});
  args.expect(2);
  bool voltage = args.has("voltage");
  if (voltage && (args.has("z1") || args.has("z2")))
    throw Error("--voltage takes no --z1 or --z2");

  auto wave = trace(read_table(args.positional[0]), args.positional[1]);
  double kvco = args.number("kvco");
  double fref = args.number("fref");
  double from = args.number("from");
  int cycles = args.count("cycles");
  double z[2] = {voltage ? 1.0 : args.number("z1"), voltage ? 1.0 : args.number("z2")};
  const char *label[2] = {"fref", "2fref"};

  // compute both bins before printing, so a failure prints nothing
  double bin[2], vm[2], dbc[2];
  for (int m = 1; m <= 2; ++m) {
    bin[m - 1] = fourier_bin(wave, m * fref, from, m * cycles).amplitude;
    vm[m - 1] = bin[m - 1] * z[m - 1];
    dbc[m - 1] = spur_dbc(kvco, vm[m - 1], m * fref);
  }

  for (int m = 0; m < 2; ++m) {
    if (!voltage)
      print(std::string("im_") + label[m], bin[m]);
    print(std::string("vm_") + label[m], vm[m]);
    print(std::string("spur_") + label[m] + "_dbc", dbc[m]);
  }
  print("spur_worst_dbc", std::max(dbc[0], dbc[1]));
}

void worst(int argc, char **argv) {
  if (argc < 4)
    throw Error("worst needs max or min and at least one NAME=VALUE");
  std::string sense = argv[2];
  if (sense != "max" && sense != "min")
    throw Error("worst takes max or min, not '" + sense + "'");

  std::string best_name;
  double best = 0;
  for (int i = 3; i < argc; ++i) {
    std::string pair = argv[i];
    auto equals = pair.find('=');
    if (equals == std::string::npos || equals == 0)
      throw Error("expected NAME=VALUE, got '" + pair + "'");
    std::string name = pair.substr(0, equals);
    double value = parse_number(pair.substr(equals + 1), name);
    bool better = sense == "max" ? value > best : value < best;
    if (best_name.empty() || better) {
      best_name = name;
      best = value;
    }
  }
  print(best_name, best);
}

void lock(int argc, char **argv) {
  Arguments args(argc, argv, {"ref", "fb", "level", "from", "cycles"}, {});
  args.expect(1);
  auto table = read_table(args.positional[0]);
  auto ref = trace(table, args.text("ref"));
  auto fb = trace(table, args.text("fb"));

  auto check = lock_check(ref, fb, args.number("level"), args.number("from"), args.count("cycles"));
  for (std::size_t k = 0; k < check.ref_time.size(); ++k)
    std::printf("%.10g %.10g\n", check.ref_time[k], check.phase_error[k]);
  print("ref_edges", check.ref_edges);
  print("fb_edges", check.fb_edges);
  print("edge_difference", check.fb_edges - check.ref_edges);
  print("phase_error_first", check.error_first);
  print("phase_error_last", check.error_last);
  print("phase_error_shrinks", check.shrinks);
  print("correction_sign", check.correction_sign);
}

void judge(int argc, char **argv) {
  Arguments args(argc, argv,
                 {"bound", "spread", "tail", "period", "from", "c1-change", "c1-bound"}, {});
  args.expect(1);

  LockRule rule;
  rule.bound = args.number("bound");
  rule.spread = args.number("spread");
  if (args.has("tail"))
    rule.tail = args.count("tail");
  rule.period = args.number("period", rule.period);
  if (args.has("c1-change")) {
    rule.c1_change = args.number("c1-change");
    rule.c1_bound = args.number("c1-bound");
  }

  auto file = read_lock_file(args.positional[0]);
  double from = args.number("from", -forever);
  std::vector<Record> records;
  for (const auto &record : file.records)
    if (record.time >= from)
      records.push_back(record);

  auto verdict = judge_lock(records, *file.edge_difference, rule);
  print("slip_count", verdict.slip_count);
  print("slipped", verdict.slipped);
  print("first_error_ps", verdict.first_error * 1e12);
  print("peak_error_ps", verdict.peak_error * 1e12);
  print("peak_time_ns", verdict.peak_time * 1e9);
  print("tail_first_ps", verdict.tail_first * 1e12);
  print("tail_last_ps", verdict.tail_last * 1e12);
  print("tail_spread_ps", verdict.tail_spread * 1e12);
  print("tail_worst_ps", verdict.tail_worst * 1e12);
  print("tail_falls", verdict.tail_falls);
  print("tail_settled", verdict.tail_settled);
  if (!verdict.settled_judged)
    std::printf("note: no --c1-change given, so the tail can pass only by falling\n");
  print("locked", verdict.locked);
}

} // namespace

// ----------------------------------------------------------------------------
// Entry
// ----------------------------------------------------------------------------
int main(int argc, char **argv) {
  const std::map<std::string, std::function<void(int, char **)>> commands = {
      {"edges", edges}, {"freq", freq},   {"dft", dft},   {"charge", charge},
      {"spur", spur},   {"worst", worst}, {"lock", lock}, {"judge", judge}};

  if (argc < 2 || !commands.count(argv[1])) {
    std::fputs(usage, stderr);
    return 2;
  }
  try {
    commands.at(argv[1])(argc, argv);
  } catch (const std::exception &error) {
    std::fprintf(stderr, "meas %s: %s\n", argv[1], error.what());
    return 1;
  }
  return 0;
}
