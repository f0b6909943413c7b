#include "search/Root.hh"

#include <algorithm>

namespace notch::search {

namespace {

bool finite(double v) { return std::isfinite(v); }

// Position of x along the bracket: 0 at the passing end, 1 at the failing.
double along(const RootBracket &b, double x) { return (x - b.good) / (b.bad - b.good); }

double at(const RootBracket &b, double s) { return b.good + s * (b.bad - b.good); }

// The root's estimate from the values measured so far, and whether it lies
// between two measured ends (interpolated) or beyond the passing ones.
bool estimate(const RootBracket &b, double &x, bool &between) {
  // The passing side is the smooth one: a secant through its two latest
  // values first, regula falsi across the bracket next.
  if (finite(b.fGood) && finite(b.fPrevGood) && b.fGood > b.fPrevGood) {
    x = b.good - b.fGood * (b.good - b.prevGood) / (b.fGood - b.fPrevGood);
    between = false;
    if (along(b, x) > 0 && along(b, x) < 1)
      return true;
  }
  const double fg = b.fGood * b.goodWeight;
  if (finite(fg) && finite(b.fBad) && b.fBad > fg) {
    x = b.good - fg * (b.bad - b.good) / (b.fBad - fg);
    between = true;
    return true;
  }
  return false;
}

} // namespace

std::vector<double> nextOffsets(const RootBracket &b, const RootOptions &opt) {
  std::vector<double> hinted;
  for (double x : b.hints)
    if (along(b, x) > 0 && along(b, x) < 1)
      hinted.push_back(x);
  if (!hinted.empty()) {
    std::sort(hinted.begin(), hinted.end(),
              [&](double u, double v) { return along(b, u) < along(b, v); });
    return hinted;
  }
  double w = b.width();
  double x = 0;
  bool between = false;
  if (b.slowRounds >= 3 || !estimate(b, x, between) || !finite(x) || along(b, x) <= 0 ||
      along(b, x) >= 1) {
    if (finite(b.expand) && b.expand < 0.5 * w && b.keptSide != 0)
      return {at(b, b.keptSide < 0 ? b.expand / w : 1 - b.expand / w)};
    return {at(b, 0.5)};
  }
  double edge = std::min(0.45, 0.5 * opt.resolution / w); // keep clear of the ends
  double s = std::clamp(along(b, x), edge, 1 - edge);
  // A pair straddles an estimate from ends whose values are near the
  // criterion (where the model is trusted); otherwise a single point.
  bool near = std::abs(b.fGood) <= opt.pairWithin &&
              (!between || std::abs(b.fBad) <= opt.pairWithin);
  if (!near)
    return {at(b, s)};
  double h = 0.45 * opt.resolution / w;
  std::vector<double> xs;
  for (double t : {s - h, s + h})
    if (t > 0 && t < 1)
      xs.push_back(at(b, t));
  if (xs.empty())
    xs.push_back(at(b, 0.5));
  return xs;
}

namespace {

// Applies one round's samples (in order from the passing end) to a bracket.
void update(RootBracket &b, const std::vector<std::pair<double, Sample>> &round) {
  double good = b.good, fGood = b.fGood, prev = b.prevGood, fPrev = b.fPrevGood;
  double bad = b.bad, fBad = b.fBad;
  for (auto &[x, s] : round) {
    if (s.outcome == Outcome::Error) {
      b.error = "point at x=" + std::to_string(x) + " failed";
      b.open = false;
      return;
    }
    if (s.outcome == Outcome::Pass) {
      prev = good, fPrev = fGood;
      good = x, fGood = s.f;
    } else {
      bad = x, fBad = s.f;
      break; // later points lie further into the failing side
    }
  }
  bool goodMoved = good != b.good, badMoved = bad != b.bad;
  // A round that did not halve the bracket (1e-9: a bisection's own
  // rounding) counts toward the bisection that follows two of them.
  double before = b.width(), after = std::abs(good - bad);
  b.slowRounds = after > 0.5 * (1 + 1e-9) * before ? b.slowRounds + 1 : 0;
  if (b.hints.size() >= 2)
    b.expand = 2 * std::abs(b.hints.back() - b.hints.front());
  else if (finite(b.expand))
    b.expand *= 2;
  b.hints.clear();
  if (goodMoved)
    b.goodWeight = 1;
  if (goodMoved && !badMoved) {
    if (b.keptSide == -1)
      fBad *= 0.5; // Illinois: the failing end kept twice
    b.keptSide = -1;
  } else if (badMoved && !goodMoved) {
    if (b.keptSide == +1)
      b.goodWeight *= 0.5; // the passing end kept twice (its value stays for the secant)
    b.keptSide = +1;
  } else {
    b.keptSide = 0;
  }
  b.good = good, b.fGood = fGood, b.prevGood = prev, b.fPrevGood = fPrev;
  b.bad = bad, b.fBad = fBad;
  ++b.rounds;
}

} // namespace

void rootSection(std::vector<RootBracket> &brackets, const SampleEval &eval,
                 const RootOptions &opt) {
  for (int round = 0; round < opt.maxRounds; ++round) {
    std::vector<std::pair<size_t, double>> q;
    for (size_t i = 0; i < brackets.size(); ++i) {
      auto &b = brackets[i];
      if (b.open && b.width() <= opt.resolution)
        b.open = false;
      if (!b.open)
        continue;
      for (double x : nextOffsets(b, opt))
        q.emplace_back(i, x);
    }
    if (q.empty())
      return;
    auto out = eval(q);
    for (size_t n = 0; n < q.size();) {
      size_t i = q[n].first;
      std::vector<std::pair<double, Sample>> round;
      for (; n < q.size() && q[n].first == i; ++n)
        round.emplace_back(q[n].second, out[n]);
      brackets[i].points += static_cast<int>(round.size());
      update(brackets[i], round);
    }
  }
  for (auto &b : brackets)
    if (b.open && b.width() > opt.resolution)
      b.error = "bracket still " + std::to_string(b.width()) + " wide after the round limit";
}

} // namespace notch::search
