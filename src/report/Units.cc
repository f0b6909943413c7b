#include "report/Units.hh"

#include <cmath>
#include <cstdio>
#include <utility>

namespace notch::report {

std::string unitText(double scale, const std::string &base) {
  static const std::pair<double, const char *> prefix[] = {
      {1e-18, "a"}, {1e-15, "f"}, {1e-12, "p"}, {1e-9, "n"},
      {1e-6, "u"},  {1e-3, "m"},  {1, ""},      {1e3, "k"}};
  for (auto &[f, p] : prefix)
    if (std::abs(scale / f - 1) < 1e-9)
      return p + base;
  char b[48];
  std::snprintf(b, sizeof b, "%g%s", scale, base.c_str());
  return b;
}

} // namespace notch::report
