// Error histograms of measured vs shipped, as text: fixed bins so reports
// from different runs line up.
#pragma once

#include <string>
#include <vector>

namespace notch::report {

struct Histogram {
  double lo = -50, hi = 50, step = 5; // percent
  std::vector<int> counts;            // (hi-lo)/step bins + under + over
  int under = 0, over = 0, total = 0;
};

Histogram histogram(const std::vector<double> &errorsPct, double lo = -50,
                    double hi = 50, double step = 5);
std::string renderHistogram(const std::string &title, const Histogram &h);

} // namespace notch::report
