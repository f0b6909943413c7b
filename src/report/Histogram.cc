#include "report/Histogram.hh"

#include <cmath>
#include <cstdio>

namespace notch::report {

Histogram histogram(const std::vector<double> &e, double lo, double hi, double step) {
  Histogram h;
  h.lo = lo;
  h.hi = hi;
  h.step = step;
  int n = (int)std::lround((hi - lo) / step);
  h.counts.assign(n, 0);
  for (double x : e) {
    if (!std::isfinite(x))
      continue;
    ++h.total;
    if (x < lo)
      ++h.under;
    else if (x >= hi)
      ++h.over;
    else
      ++h.counts[std::min(n - 1, (int)std::floor((x - lo) / step))];
  }
  return h;
}

std::string renderHistogram(const std::string &title, const Histogram &h) {
  std::string out = title + " (" + std::to_string(h.total) + " points, error % vs shipped)\n";
  char b[96];
  auto bar = [](int c) { return std::string(c, '#'); };
  std::snprintf(b, sizeof b, "  [ -inf, %6.1f) %4d ", h.lo, h.under);
  out += b + bar(h.under) + "\n";
  for (size_t i = 0; i < h.counts.size(); ++i) {
    std::snprintf(b, sizeof b, "  [%6.1f, %6.1f) %4d ", h.lo + i * h.step,
                  h.lo + (i + 1) * h.step, h.counts[i]);
    out += b + bar(h.counts[i]) + "\n";
  }
  std::snprintf(b, sizeof b, "  [%6.1f,  +inf) %4d ", h.hi, h.over);
  out += b + bar(h.over) + "\n";
  return out;
}

} // namespace notch::report
