#include "search/Bracket.hh"

#include <algorithm>

namespace notch::search {

std::vector<double> evenPoints(const Bracket &b, int k) {
  std::vector<double> x;
  for (int j = 1; j <= k; ++j)
    x.push_back(b.good + (b.bad - b.good) * j / (k + 1));
  return x;
}

int pointsPerBracket(const KSectionOptions &opt, int open) {
  return std::max({1, opt.pointsPerRound, open > 0 ? opt.workers / open : 0});
}

void narrow(Bracket &b, const std::vector<double> &xs, const std::vector<Outcome> &out) {
  double good = b.good, bad = b.bad;
  for (size_t m = 0; m < xs.size(); ++m) {
    if (out[m] == Outcome::Error) {
      b.error = "point at x=" + std::to_string(xs[m]) + " failed";
      b.open = false;
      return;
    }
    if (out[m] == Outcome::Fail) {
      bad = xs[m];
      break; // later points lie further into the failing side
    }
    good = xs[m];
  }
  b.good = good;
  b.bad = bad;
  ++b.rounds;
}

int closeNarrow(std::vector<Bracket *> &brackets, double resolution) {
  int open = 0;
  for (auto *b : brackets) {
    if (b->open && b->width() <= resolution)
      b->open = false;
    open += b->open ? 1 : 0;
  }
  return open;
}

void kSection(std::vector<Bracket> &brackets, const BatchEval &eval,
              const KSectionOptions &opt) {
  std::vector<Bracket *> all;
  for (auto &b : brackets)
    all.push_back(&b);
  for (int round = 0; round < opt.maxRounds; ++round) {
    int k = pointsPerBracket(opt, closeNarrow(all, opt.resolution));
    std::vector<std::pair<size_t, double>> q;
    for (size_t i = 0; i < brackets.size(); ++i)
      if (brackets[i].open)
        for (double x : evenPoints(brackets[i], k))
          q.emplace_back(i, x);
    if (q.empty())
      return;
    auto out = eval(q);
    for (size_t n = 0; n < q.size();) {
      size_t i = q[n].first, m = n;
      std::vector<double> xs;
      std::vector<Outcome> o;
      for (; m < q.size() && q[m].first == i; ++m)
        xs.push_back(q[m].second), o.push_back(out[m]);
      narrow(brackets[i], xs, o);
      n = m;
    }
  }
  closeNarrow(all, opt.resolution);
  for (auto &b : brackets)
    if (b.open && b.width() > opt.resolution)
      b.error = "bracket still " + std::to_string(b.width()) + " wide after the round limit";
}

} // namespace notch::search
