#include "liberty/TableLookup.hh"

#include <algorithm>
#include <stdexcept>

namespace notch::liberty {

namespace {
// Left breakpoint of the segment that holds x (end segments extended) and
// x's fraction along it.
size_t segment(const std::vector<double> &ix, double x, double &frac) {
  if (ix.size() < 2)
    throw std::runtime_error("LIB-40 table index has fewer than two breakpoints");
  size_t k = std::upper_bound(ix.begin(), ix.end(), x) - ix.begin();
  k = std::clamp<size_t>(k, 1, ix.size() - 1) - 1;
  frac = (x - ix[k]) / (ix[k + 1] - ix[k]);
  return k;
}
} // namespace

double lookup(const LibertyTable &t, double x1, double x2) {
  if (t.values.empty() || t.indices.empty())
    throw std::runtime_error("LIB-41 table at line " + std::to_string(t.line) +
                             " has no values or no index");
  double f1 = 0;
  size_t i = segment(t.indices[0], x1, f1);
  if (t.indices.size() < 2)
    return t.at(i) + f1 * (t.at(i + 1) - t.at(i));
  double f2 = 0;
  size_t j = segment(t.indices[1], x2, f2);
  double lo = t.at(i, j) + f2 * (t.at(i, j + 1) - t.at(i, j));
  double hi = t.at(i + 1, j) + f2 * (t.at(i + 1, j + 1) - t.at(i + 1, j));
  return lo + f1 * (hi - lo);
}

} // namespace notch::liberty
