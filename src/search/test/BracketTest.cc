#include "search/Bracket.hh"

#include <gtest/gtest.h>

using namespace notch::search;

TEST(KSection, FindsStepInLockStep) {
  std::vector<double> roots = {0.3, -1.7, 2.25};
  std::vector<Bracket> b = {{-5, 5}, {-5, 5}, {5, -5}};
  int calls = 0;
  BatchEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    ++calls;
    std::vector<Outcome> o;
    for (auto &[i, x] : q) {
      bool pass = (i == 2) ? x > roots[i] : x < roots[i];
      o.push_back(pass ? Outcome::Pass : Outcome::Fail);
    }
    return o;
  };
  kSection(b, eval, {7, 0, 1e-6, 30});
  for (size_t i = 0; i < b.size(); ++i) {
    EXPECT_TRUE(b[i].error.empty()) << b[i].error;
    EXPECT_LE(b[i].width(), 1e-6);
    EXPECT_NEAR(b[i].good, roots[i], 1e-6);
  }
  // 10 / 8^r <= 1e-6 needs r = 8 rounds.
  EXPECT_EQ(calls, 8);
}

TEST(KSection, ErrorStopsThatSearchOnly) {
  std::vector<Bracket> b = {{0, 1}, {0, 1}};
  BatchEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    std::vector<Outcome> o;
    for (auto &[i, x] : q)
      o.push_back(i == 0 ? Outcome::Error : (x < 0.5 ? Outcome::Pass : Outcome::Fail));
    return o;
  };
  kSection(b, eval, {3, 0, 1e-3, 20});
  EXPECT_FALSE(b[0].error.empty());
  EXPECT_TRUE(b[1].error.empty());
  EXPECT_NEAR(b[1].good, 0.5, 1e-3);
}

TEST(KSection, RoundLimitIsReported) {
  std::vector<Bracket> b = {{0, 1}};
  BatchEval eval = [](const std::vector<std::pair<size_t, double>> &q) {
    return std::vector<Outcome>(q.size(), Outcome::Pass);
  };
  kSection(b, eval, {1, 0, 1e-9, 3});
  EXPECT_FALSE(b[0].error.empty());
}

// A round places as many points as there are workers, shared among the
// open brackets, and never fewer than pointsPerRound in each.
TEST(KSection, RoundFillsTheWorkers) {
  std::vector<Bracket> b(2);
  b[0].good = 0, b[0].bad = 1;
  b[1].good = 0, b[1].bad = 1;
  std::vector<size_t> perRound;
  BatchEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    perRound.push_back(q.size());
    std::vector<Outcome> o;
    for (auto &[i, x] : q)
      o.push_back(x < (i == 0 ? 0.3 : 0.7) ? Outcome::Pass : Outcome::Fail);
    return o;
  };
  kSection(b, eval, {2, 8, 1e-3, 20});
  ASSERT_FALSE(perRound.empty());
  EXPECT_EQ(perRound[0], 8u); // 8 workers over 2 brackets
  perRound.clear();
  b.assign(2, Bracket());
  b[0].good = 0, b[0].bad = 1;
  b[1].good = 0, b[1].bad = 1;
  kSection(b, eval, {6, 8, 1e-3, 20});
  EXPECT_EQ(perRound[0], 12u); // pointsPerRound wins when larger
}
