#include "search/Bracket.hh"

#include <algorithm>

namespace notch::search {

void kSection(std::vector<Bracket> &brackets, const BatchEval &eval,
              const KSectionOptions &opt) {
  for (int round = 0; round < opt.maxRounds; ++round) {
    int open = 0;
    for (auto &b : brackets) {
      if (b.open && b.width() <= opt.resolution)
        b.open = false;
      open += b.open ? 1 : 0;
    }
    int k = std::max({1, opt.pointsPerRound, open > 0 ? opt.workers / open : 0});
    std::vector<std::pair<size_t, double>> q;
    for (size_t i = 0; i < brackets.size(); ++i) {
      auto &b = brackets[i];
      if (!b.open)
        continue;
      for (int j = 1; j <= k; ++j)
        q.emplace_back(i, b.good + (b.bad - b.good) * j / (k + 1));
    }
    if (q.empty())
      return;
    auto out = eval(q);
    // Per search, the last passing and first failing point going good->bad.
    for (size_t n = 0; n < q.size();) {
      size_t i = q[n].first;
      auto &b = brackets[i];
      double good = b.good, bad = b.bad;
      bool stop = false;
      size_t m = n;
      for (; m < q.size() && q[m].first == i; ++m) {
        if (stop)
          continue;
        if (out[m] == Outcome::Error) {
          b.error = "point at x=" + std::to_string(q[m].second) + " failed";
          b.open = false;
          stop = true;
        } else if (out[m] == Outcome::Pass) {
          good = q[m].second;
        } else {
          bad = q[m].second;
          stop = true; // later points lie further into the failing side
        }
      }
      if (b.open) {
        b.good = good;
        b.bad = bad;
        ++b.rounds;
      }
      n = m;
    }
  }
  for (auto &b : brackets)
    if (b.open && b.width() > opt.resolution)
      b.error = "bracket still " + std::to_string(b.width()) +
                " wide after the round limit";
}

} // namespace notch::search
