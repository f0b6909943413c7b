#include "qa/Deviation.hh"

#include <algorithm>
#include <cmath>

namespace notch::qa {

double Deviation::at(double k) const { return k * (value - reference) / scale; }

double aggregate(const std::vector<Deviation> &d, Aggregate a, double k) {
  std::vector<double> v;
  for (auto &x : d) {
    double e = std::abs(x.at(k));
    if (!std::isfinite(e))
      return std::nan("");
    v.push_back(e);
  }
  if (v.empty())
    return std::nan("");
  std::sort(v.begin(), v.end());
  switch (a) {
  case Aggregate::max: return v.back();
  case Aggregate::min: return v.front();
  case Aggregate::median: {
    size_t n = v.size();
    return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
  }
  }
  return std::nan("");
}

double tolerance(double reference, double rel, double abs) {
  return std::max(rel * std::abs(reference), abs);
}

} // namespace notch::qa
