#include "search/Root.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace notch::search;

namespace {

// A flop's clock-to-Q against the D-to-CLK offset x (s): the reference far
// from the edge, pushed out as x nears the capture boundary xc -- about
// exponentially (length lambda), as ngspice shows, then without bound
// (the metastable log) -- and no capture (no value) past it. f is the value the setup/hold search gives
// the root finder: ln(push-out / target push-out), the target 1.1 ref, none
// under 1 % of the target push-out.
struct PushOut {
  double xc, ref = 272e-12, tau = 45e-12, a = 5e-12, lambda = 4e-12;
  double tcq(double x) const {
    return x < xc ? ref + tau * std::log1p(a / (xc - x)) * std::exp(-(xc - x) / lambda)
                  : std::nan("");
  }
  Sample operator()(double x) const {
    double t = tcq(x), target = 1.1 * ref;
    Sample s;
    double p = t - ref, pt = target - ref;
    s.f = std::isfinite(t) && p >= 0.01 * pt ? std::log(p / pt) : std::nan("");
    s.outcome = std::isfinite(t) && t <= target ? Outcome::Pass : Outcome::Fail;
    return s;
  }
  // The root, by bisection to 1e-18 s.
  double root() const {
    double lo = xc - 1e-9, hi = xc;
    while (hi - lo > 1e-18) {
      double mid = 0.5 * (lo + hi);
      ((*this)(mid).outcome == Outcome::Pass ? lo : hi) = mid;
    }
    return lo;
  }
};

// A batch evaluation running one (search, x) -> Sample function per query.
SampleEval each(std::function<Sample(size_t, double)> f) {
  return [f](const std::vector<std::pair<size_t, double>> &q) {
    std::vector<Sample> s;
    for (auto &[i, x] : q)
      s.push_back(f(i, x));
    return s;
  };
}

RootBracket coldBracket(const PushOut &m, double good, double bad) {
  RootBracket b;
  b.good = good, b.bad = bad;
  b.fGood = m(good).f, b.fBad = m(bad).f;
  return b;
}

} // namespace

TEST(RootSection, FindsThePushOutRootWithinTheResolution) {
  std::vector<PushOut> m;
  for (double xc : {-254e-12, -497e-12, -31e-12, 113e-12, 300e-12})
    for (double a : {1e-12, 5e-12, 30e-12})
      m.push_back({xc, 272e-12, 45e-12, a});
  std::vector<RootBracket> b;
  for (auto &p : m)
    b.push_back(coldBracket(p, -700e-12, 700e-12));
  SampleEval eval = each([&](size_t i, double x) { return m[i](x); });
  rootSection(b, eval, {0.1e-12, 30});
  int points = 0;
  for (size_t i = 0; i < b.size(); ++i) {
    ASSERT_TRUE(b[i].error.empty()) << b[i].error;
    EXPECT_LE(b[i].width(), 0.1e-12);
    EXPECT_LE(b[i].good, m[i].root());
    EXPECT_GE(b[i].bad, m[i].root());
    EXPECT_LE(b[i].points, 16) << i;
    points += b[i].points;
  }
  // A 1.4 ns bracket to 0.1 ps: a K-section of 3 points a round takes
  // 7 rounds, 21 points; bisection 14. The push-out has values only some
  // ps either side of the root, so a cold start bisects until it is there.
  EXPECT_LE(points, 13 * (int)b.size());
}

// The same root from two different starting brackets, within the
// resolution, whichever end is the passing one.
TEST(RootSection, TwoStartingBracketsAgree) {
  PushOut m{-183e-12};
  SampleEval eval = each([&](size_t, double x) { return m(x); });
  std::vector<RootBracket> b = {coldBracket(m, -700e-12, 700e-12),
                                coldBracket(m, -260e-12, -150e-12)};
  rootSection(b, eval, {0.1e-12, 30});
  ASSERT_TRUE(b[0].error.empty() && b[1].error.empty());
  EXPECT_NEAR(b[0].good, b[1].good, 0.1e-12);
  EXPECT_LT(b[1].points, b[0].points); // the narrower start costs less

  // A warm start (a pair around a neighbour's answer) costs a few points,
  // whether the pair straddles the root or both land on one side.
  for (double centre : {m.root() + 1e-12, m.root() - 6e-12, m.root() + 15e-12}) {
    std::vector<RootBracket> w = {coldBracket(m, -700e-12, 700e-12)};
    w[0].hints = {centre - 2e-12, centre + 2e-12};
    rootSection(w, eval, {0.1e-12, 30});
    ASSERT_TRUE(w[0].error.empty());
    EXPECT_NEAR(w[0].good, b[0].good, 0.1e-12);
    EXPECT_LE(w[0].points, 9) << centre;
  }

  // Mirrored (a hold search: the passing end is the larger offset).
  auto mirrored = [&](double x) { return m(-x); };
  SampleEval evalM = each([&](size_t, double x) { return mirrored(x); });
  RootBracket r;
  r.good = 700e-12, r.bad = -700e-12;
  r.fGood = mirrored(r.good).f;
  std::vector<RootBracket> bm = {r};
  rootSection(bm, evalM, {0.1e-12, 30});
  ASSERT_TRUE(bm[0].error.empty());
  EXPECT_NEAR(bm[0].good, -b[0].good, 0.1e-12);
}

// Without any value (a bare pass/fail step) the search is a bisection and
// still reaches the resolution.
TEST(RootSection, BisectsWithoutValues) {
  std::vector<RootBracket> b(1);
  b[0].good = 0, b[0].bad = 1;
  SampleEval eval = each([](size_t, double x) {
    return Sample{x < 0.3 ? Outcome::Pass : Outcome::Fail, std::nan("")};
  });
  rootSection(b, eval, {1e-3, 30});
  ASSERT_TRUE(b[0].error.empty());
  EXPECT_NEAR(b[0].good, 0.3, 1e-3);
  EXPECT_EQ(b[0].points, 10); // 2^-10 < 1e-3
}

TEST(RootSection, ErrorAndRoundLimitAreReported) {
  std::vector<RootBracket> b(2);
  b[0].good = 0, b[0].bad = 1;
  b[1].good = 0, b[1].bad = 1;
  SampleEval eval = each([](size_t i, double) {
    return Sample{i == 0 ? Outcome::Error : Outcome::Pass, -1};
  });
  rootSection(b, eval, {1e-9, 3});
  EXPECT_NE(b[0].error.find("failed"), std::string::npos);
  EXPECT_NE(b[1].error.find("round limit"), std::string::npos);
}

// Regula falsi keeps an end for ever on a convex criterion; the Illinois
// correction and the halving rule do not.
TEST(RootSection, ConvexCriterionStillHalves) {
  std::vector<RootBracket> b(1);
  b[0].good = 0, b[0].bad = 1;
  auto f = [](double x) { return std::pow(x, 8) - 0.5; };
  b[0].fGood = f(0), b[0].fBad = f(1);
  SampleEval eval = each([&](size_t, double x) {
    return Sample{f(x) <= 0 ? Outcome::Pass : Outcome::Fail, f(x)};
  });
  rootSection(b, eval, {1e-9, 40});
  ASSERT_TRUE(b[0].error.empty()) << b[0].error;
  EXPECT_NEAR(b[0].good, std::pow(0.5, 1.0 / 8), 1e-9);
  EXPECT_LE(b[0].points, 30);
}

// On a concave criterion regula falsi keeps the passing end and creeps in
// from the failing one; the passing end's Illinois weight (halved each
// round it is kept again) moves the estimate across. Only one run passes
// before the root, so the secant never applies: regula falsi alone.
TEST(RootSection, ConcaveCriterionHalvesThePassingEndsWeight) {
  std::vector<RootBracket> b(1);
  b[0].good = 0, b[0].bad = 1;
  auto f = [](double x) { return 1 - std::exp(-10 * (x - 0.3)); };
  b[0].fGood = f(0), b[0].fBad = f(1);
  SampleEval eval = each([&](size_t, double x) {
    return Sample{f(x) <= 0 ? Outcome::Pass : Outcome::Fail, f(x)};
  });
  rootSection(b, eval, {1e-9, 40});
  ASSERT_TRUE(b[0].error.empty()) << b[0].error;
  EXPECT_NEAR(b[0].good, 0.3, 1e-9);
  EXPECT_LE(b[0].points, 15); // 20 without the weight
}
