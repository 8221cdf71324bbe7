// ----------------------------------------------------------------------------
// logic_bench.cpp      Controller checks closed around the loop model
// ----------------------------------------------------------------------------
#include "controller.hpp"
#include "params.hpp"
#include "scenarios.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>

using namespace model;

int main(int argc, char **argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: logic_bench PARAMS BIAS_SETTLE_US\n");
    return 64;
  }

  // bias settling time in microseconds
  char *end = nullptr;
  errno = 0;
  double bias_settle_us = std::strtod(argv[2], &end);
  if (end == argv[2] || *end != '\0' || errno != 0 || !std::isfinite(bias_settle_us) ||
      !(bias_settle_us > 0.0)) {
    std::fprintf(stderr, "logic_bench: bad bias settling time '%s'\n", argv[2]);
    return 64;
  }

  try {
    Params p = read_params(argv[1]);
    if (!verilated_controller_built()) {
      std::fprintf(stderr, "logic_bench: the Verilated controller is not built\n");
      return 1;
    }

    auto checks = run_logic_checks(p, bias_settle_us * 1e-6);
    int failures = 0;
    bool cal_fail_flagged = true;
    int cal_fail_cases = 0;
    for (const auto &check : checks) {
      std::printf("check %s = %d\n", check.name.c_str(), check.passed ? 1 : 0);
      std::printf("  %s\n", check.detail.c_str());
      if (!check.passed)
        ++failures;
      if (check.name.rfind("cal_fail", 0) == 0) {
        ++cal_fail_cases;
        cal_fail_flagged = cal_fail_flagged && check.passed;
      }
    }
    std::printf("failures = %d\n", failures);
    std::printf("cal_fail_flagged = %d\n", cal_fail_cases > 0 && cal_fail_flagged ? 1 : 0);
    return 0;
  } catch (const ParamError &error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 2;
  } catch (const std::exception &error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 1;
  }
}
