#include "report/Text.hh"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace notch::report {

std::string lowerCase(std::string s) {
  for (auto &c : s)
    c = (char)std::tolower((unsigned char)c);
  return s;
}

std::string formatNumber(double x, const char *format) {
  if (std::isnan(x))
    return "nan";
  char b[64];
  std::snprintf(b, sizeof b, format, x);
  return b;
}

bool parseNumber(const std::string &s, double &out) {
  if (s.empty() || std::isspace((unsigned char)s[0]))
    return false;
  char *end = nullptr;
  out = std::strtod(s.c_str(), &end);
  return end == s.c_str() + s.size() && std::isfinite(out);
}

} // namespace notch::report
