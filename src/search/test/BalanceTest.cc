#include "search/Balance.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace notch::search;

namespace {

// A capture near its balance b: captured for x < b, clock-to-Q
// ref + tau ln(1 + a / (b - x)) -- the reference far from b, (1) of
// Balance.hh (t0 = ref + tau ln a) close to it -- optionally with a
// deterministic jitter of `noise` s, the integration noise near balance.
struct Capture {
  double b, ref = 200e-12, tau = 45e-12, a = 1e-12, noise = 0;
  double t0() const { return ref + tau * std::log(a); }
  DelaySample operator()(double x, size_t n) const {
    DelaySample s;
    s.outcome = x < b ? Outcome::Pass : Outcome::Fail;
    if (x < b)
      s.delay = ref + tau * std::log1p(a / (b - x)) + noise * std::sin(1.7 * (double)n);
    return s;
  }
};

struct Searched {
  std::vector<BalanceSearch> s;
  int rounds = 0;
  std::vector<BalanceStep> log;
};

const BalanceOptions kOpt{{4, 0, 1e-19, 40}, 0.1};

Searched search(const std::vector<Capture> &m, double good, double bad, bool known = false) {
  Searched r;
  for (auto &c : m) {
    BalanceSearch s;
    s.bracket.good = good, s.bracket.bad = bad;
    s.seen.emplace_back(good, c(good, 0).delay);
    if (known)
      s.model = {c.t0(), c.tau};
    r.s.push_back(s);
  }
  size_t n = 0;
  DelayEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    ++r.rounds;
    std::vector<DelaySample> out;
    for (auto &[i, x] : q)
      out.push_back(m[i](x, ++n));
    return out;
  };
  r.log = logSection(r.s, eval, kOpt);
  return r;
}

int kSectionRounds(const std::vector<Capture> &m, double good, double bad) {
  std::vector<Bracket> b(m.size(), Bracket{good, bad});
  int rounds = 0;
  BatchEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    ++rounds;
    std::vector<Outcome> o;
    for (auto &[i, x] : q)
      o.push_back(m[i](x, 0).outcome);
    return o;
  };
  kSection(b, eval, kOpt.section);
  return rounds;
}

void expectBracketsBalance(const Searched &r, const std::vector<Capture> &m) {
  for (size_t i = 0; i < m.size(); ++i) {
    const Bracket &b = r.s[i].bracket;
    EXPECT_TRUE(b.error.empty()) << b.error;
    EXPECT_LE(b.width(), 1e-19);
    EXPECT_LT(b.good, m[i].b);
    EXPECT_GE(b.bad, m[i].b);
  }
}

} // namespace

// From the metastability bench's first bracket (-400 ps, 100 ps) to 1e-19 s:
// the K-section's five-fold rounds need 14; the model's need at most 10.
TEST(LogSection, ReachesTheResolutionInFewerRounds) {
  std::vector<Capture> m;
  for (double b : {-31.4e-12, 12.5e-12, -97.03e-12})
    m.push_back({b});
  Searched r = search(m, -400e-12, 100e-12);
  expectBracketsBalance(r, m);
  EXPECT_EQ(kSectionRounds(m, -400e-12, 100e-12), 14);
  EXPECT_LE(r.rounds, 10);
  bool three = false;
  for (auto &st : r.log)
    three |= std::string(st.placement) == "three runs";
  EXPECT_TRUE(three);
}

// The second pass at half the step knows t0 and tau from the first pass's fit
// (whose window reaches past the +-1 ps it starts from, here a = 100 ps):
// it needs three rounds where the K-section needs 11.
TEST(LogSection, AKnownModelClosesInAFewRounds) {
  for (double b : {-31.4e-12, 12.5e-12}) {
    std::vector<Capture> m = {{b, 200e-12, 45e-12, 100e-12}};
    Searched r = search(m, b - 1e-12, b + 1e-12, true);
    expectBracketsBalance(r, m);
    EXPECT_EQ(kSectionRounds(m, b - 1e-12, b + 1e-12), 11);
    EXPECT_LE(r.rounds, 3);
  }
}

// Clock-to-Q jittering by 0.05 ps (ngspice's noise near balance) spoils the
// model's predictions near the resolution: the bracket still closes on the
// balance, never further off than a K-section's, within the round limit.
TEST(LogSection, NoisyDelaysStillBracketTheBalance) {
  std::vector<Capture> m = {{-31.4e-12, 200e-12, 45e-12, 1e-12, 0.05e-12}};
  Searched r = search(m, -400e-12, 100e-12);
  expectBracketsBalance(r, m);
  EXPECT_LE(r.rounds, kSectionRounds(m, -400e-12, 100e-12) + 2);
}

// Delays that carry no information (a constant) leave the model without a
// prediction: the search is the K-section, round for round.
TEST(LogSection, WithoutAModelItIsTheKSection) {
  std::vector<Capture> m = {{-31.4e-12, 200e-12, 0.0}};
  Searched r = search(m, -400e-12, 100e-12);
  expectBracketsBalance(r, m);
  EXPECT_EQ(r.rounds, kSectionRounds(m, -400e-12, 100e-12));
  for (auto &st : r.log)
    EXPECT_STREQ(st.placement, "even");
}

// A model prediction that is wrong (t0 known but off by 10 tau) costs rounds,
// never the bracket.
TEST(LogSection, AWrongKnownModelCostsRoundsNotTheBracket) {
  std::vector<Capture> m = {{-31.4e-12}};
  Searched r;
  BalanceSearch s;
  s.bracket.good = m[0].b - 1e-12, s.bracket.bad = m[0].b + 1e-12;
  s.seen.emplace_back(s.bracket.good, m[0](s.bracket.good, 0).delay);
  s.model = {m[0].t0() + 10 * m[0].tau, m[0].tau};
  r.s = {s};
  DelayEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    ++r.rounds;
    std::vector<DelaySample> out;
    for (auto &[i, x] : q)
      out.push_back(m[i](x, 0));
    return out;
  };
  logSection(r.s, eval, kOpt);
  expectBracketsBalance(r, m);
  EXPECT_LE(r.rounds, 16);
}

TEST(LogSection, AnErrorStopsThatSearchOnly) {
  std::vector<Capture> m = {{-31.4e-12}, {12.5e-12}};
  std::vector<BalanceSearch> s(2);
  for (auto &x : s)
    x.bracket = Bracket{-400e-12, 100e-12};
  DelayEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    std::vector<DelaySample> out;
    for (auto &[i, x] : q)
      out.push_back(i == 1 ? DelaySample{Outcome::Error} : m[i](x, 0));
    return out;
  };
  logSection(s, eval, kOpt);
  EXPECT_TRUE(s[0].bracket.error.empty());
  EXPECT_LE(s[0].bracket.width(), 1e-19);
  EXPECT_NE(s[1].bracket.error.find("failed"), std::string::npos);
}

// predictBalance: (1) solved through three runs gives b to 1e-6 of the
// distance when the runs obey it exactly; outside the bracket, none.
TEST(LogSection, PredictsTheBalanceFromThreeRuns) {
  Capture c{-31.4e-12, 200e-12, 45e-12, 1e-6}; // log-linear over these runs
  BalanceSearch s;
  s.bracket = Bracket{c.b - 1e-13, c.b + 1e-12};
  for (double d : {1e-13, 1e-12, 1e-11, 3e-11})
    s.seen.emplace_back(c.b - d, c(c.b - d, 0).delay);
  const char *how = "";
  double p = predictBalance(s, &how);
  EXPECT_STREQ(how, "three runs");
  EXPECT_NEAR(p, c.b, 1e-13 * 2e-3);
  s.seen.back().second += 0.03 * c.tau; // the fourth run off (1) by 3 % of tau
  EXPECT_TRUE(std::isnan(predictBalance(s)));
  s.seen.back().second -= 0.015 * c.tau; // 1.5 %: held
  EXPECT_NEAR(predictBalance(s), c.b, 1e-13 * 2e-3);
  s.bracket.bad = c.b - 0.5e-13; // the balance no longer inside
  EXPECT_TRUE(std::isnan(predictBalance(s)));
}
