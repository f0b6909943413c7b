#include "search/Balance.hh"

#include <algorithm>

namespace notch::search {

namespace {

// Signed direction from a bracket's good end to its bad end.
double towardBad(const Bracket &b) { return b.bad > b.good ? 1.0 : -1.0; }

bool inside(const Bracket &b, double x) {
  return std::min(b.good, b.bad) < x && x < std::max(b.good, b.bad);
}

// (1) with t0 and tau unknown, through three capturing runs ordered from
// the balance outward (distances d1 < d2 < d3 from b, delays t1 > t2 > t3):
// (t2 - t3) ln(d2/d1) = (t1 - t2) ln(d3/d2), solved for d1 by bisection in
// ln d1 over (width * 1e-12, width); NaN when no root lies there. The
// model's t0 and tau come with it.
struct ThreeRunFit {
  double d1 = std::nan(""), t0 = std::nan(""), tau = std::nan("");
};
ThreeRunFit fitThree(const std::pair<double, double> *p, double width) {
  ThreeRunFit f;
  const double t1 = p[0].second, t2 = p[1].second, t3 = p[2].second;
  if (!(t1 > t2 && t2 > t3))
    return f;
  const double g2 = std::abs(p[1].first - p[0].first), g3 = std::abs(p[2].first - p[0].first);
  auto h = [&](double d1) {
    return (t2 - t3) * std::log((d1 + g2) / d1) - (t1 - t2) * std::log((d1 + g3) / (d1 + g2));
  };
  double lo = std::log(width * 1e-12), hi = std::log(width);
  if (!(h(std::exp(lo)) > 0 && h(std::exp(hi)) < 0))
    return f;
  for (int n = 0; n < 200; ++n) {
    double mid = 0.5 * (lo + hi);
    (h(std::exp(mid)) > 0 ? lo : hi) = mid;
  }
  f.d1 = std::exp(0.5 * (lo + hi));
  f.tau = (t1 - t2) / std::log((f.d1 + g2) / f.d1);
  f.t0 = t1 + f.tau * std::log(f.d1);
  return f;
}

// The three nearest runs' model, held to the fourth: (1) must give its
// delay within 2 % of tau, or the runs stand outside (1)'s region.
double distanceFromRuns(const std::vector<std::pair<double, double>> &near, double width) {
  ThreeRunFit f = fitThree(near.data(), width);
  if (!std::isfinite(f.d1))
    return f.d1;
  const double d4 = f.d1 + std::abs(near[3].first - near[0].first);
  const double t4 = f.t0 - f.tau * std::log(d4);
  return std::abs(t4 - near[3].second) <= 0.02 * f.tau ? f.d1 : std::nan("");
}

// The points around a predicted balance c: c +- a, c +- a/10, ... (k of
// them), those strictly inside the bracket, ordered from its good end.
std::vector<double> aroundPoints(const Bracket &b, double c, double a, int k) {
  std::vector<double> x;
  for (int j = 0; (int)x.size() < k && j < 2 * k; ++j) {
    double d = a * std::pow(0.1, j / 2) * (j % 2 ? 1 : -1);
    if (inside(b, c + d))
      x.push_back(c + d);
  }
  const double s = towardBad(b);
  std::sort(x.begin(), x.end(), [&](double u, double v) { return s * u < s * v; });
  return x;
}

struct Round {
  std::vector<double> xs;
  double predicted = std::nan("");
  const char *how = "even";
};

} // namespace

double predictBalance(const BalanceSearch &s, const char **how) {
  const Bracket &b = s.bracket;
  const double dir = towardBad(b);
  // The capturing runs on the good side of the bracket, nearest it first.
  std::vector<std::pair<double, double>> near;
  for (auto &p : s.seen)
    if (dir * (p.first - b.good) <= 0 && std::isfinite(p.second))
      near.push_back(p);
  std::sort(near.begin(), near.end(),
            [&](auto &u, auto &v) { return dir * u.first > dir * v.first; });
  double c = std::nan("");
  if (s.model.known() && !near.empty()) {
    c = near[0].first + dir * std::exp((s.model.t0 - near[0].second) / s.model.tau);
    if (how)
      *how = "known model";
  } else if (near.size() >= 4) {
    double d1 = distanceFromRuns(near, std::abs(b.bad - near[0].first));
    c = near[0].first + dir * d1;
    if (how)
      *how = "three runs";
  }
  return inside(b, c) ? c : std::nan("");
}

std::vector<BalanceStep> logSection(std::vector<BalanceSearch> &searches,
                                    const DelayEval &eval, const BalanceOptions &opt) {
  std::vector<BalanceStep> log;
  std::vector<double> eps(searches.size(), opt.spread);
  std::vector<bool> evenNext(searches.size(), false);
  std::vector<Bracket *> all;
  for (auto &s : searches)
    all.push_back(&s.bracket);
  for (int round = 0; round < opt.section.maxRounds; ++round) {
    int k = pointsPerBracket(opt.section, closeNarrow(all, opt.section.resolution));
    std::vector<Round> plan(searches.size());
    std::vector<std::pair<size_t, double>> q;
    for (size_t i = 0; i < searches.size(); ++i) {
      const Bracket &b = searches[i].bracket;
      if (!b.open)
        continue;
      Round &r = plan[i];
      const char *how = "even";
      double c = evenNext[i] ? std::nan("") : predictBalance(searches[i], &how);
      if (std::isfinite(c))
        r.xs = aroundPoints(b, c, eps[i] * std::abs(c - b.good), k);
      if (r.xs.size() >= 2) {
        r.predicted = c;
        r.how = how;
      } else {
        r.xs = evenPoints(b, k);
      }
      for (double x : r.xs)
        q.emplace_back(i, x);
    }
    if (q.empty())
      break;
    auto out = eval(q);
    size_t at = 0;
    for (size_t i = 0; i < searches.size(); ++i) {
      Round &r = plan[i];
      if (r.xs.empty())
        continue;
      BalanceSearch &s = searches[i];
      const double before = s.bracket.width(), fromGood = std::abs(r.predicted - s.bracket.good);
      std::vector<Outcome> o;
      for (double x : r.xs) {
        const DelaySample &d = out[at++];
        o.push_back(d.outcome);
        if (d.outcome == Outcome::Pass && std::isfinite(d.delay))
          s.seen.emplace_back(x, d.delay);
        log.push_back({i, round, x, d, r.predicted, r.how});
      }
      narrow(s.bracket, r.xs, o);
      // The prediction's error, bounded by where the balance now lies.
      evenNext[i] = std::isfinite(r.predicted) && s.bracket.width() > before / (k + 1);
      if (std::isfinite(r.predicted)) {
        double mid = 0.5 * (s.bracket.good + s.bracket.bad);
        double err = std::abs(r.predicted - mid) + 0.5 * s.bracket.width();
        eps[i] = std::clamp(2 * err / fromGood, 1e-4, 0.3);
      }
    }
  }
  closeNarrow(all, opt.section.resolution);
  for (auto &s : searches)
    if (s.bracket.open && s.bracket.width() > opt.section.resolution)
      s.bracket.error =
          "bracket still " + std::to_string(s.bracket.width()) + " wide after the round limit";
  return log;
}

} // namespace notch::search
