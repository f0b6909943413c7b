#include "report/Histogram.hh"
#include "qa/Findings.hh"

#include <gtest/gtest.h>

using namespace notch;

TEST(Histogram, BinsAndTails) {
  auto h = report::histogram({-60, -50, -0.1, 0, 4.99, 5, 49.9, 50, 1e9}, -50, 50, 5);
  EXPECT_EQ(h.total, 9);
  EXPECT_EQ(h.under, 1);
  EXPECT_EQ(h.over, 2);
  EXPECT_EQ(h.counts[0], 1);  // -50
  EXPECT_EQ(h.counts[9], 1);  // -0.1
  EXPECT_EQ(h.counts[10], 2); // 0, 4.99
  EXPECT_EQ(h.counts[11], 1); // 5
  EXPECT_EQ(h.counts[19], 1); // 49.9
}

// Odd and even counts: the median of |d| over the middle one or two.
TEST(Deviation, MedianOddEven) {
  EXPECT_DOUBLE_EQ(qa::aggregate({{3, 0, 1}, {1, 0, 1}, {2, 0, 1}}, qa::Aggregate::median), 2);
  EXPECT_DOUBLE_EQ(
      qa::aggregate({{4, 0, 1}, {1, 0, 1}, {2, 0, 1}, {-3, 0, 1}}, qa::Aggregate::median), 2.5);
}

TEST(Findings, CompareFlagsLargeErrorsAndGridMismatch) {
  liberty::LibertyTable m, s;
  m.indices = s.indices = {{0.01, 0.5}, {0.001, 0.01}};
  s.values = {1.0, 2.0, 3.0, 4.0};
  m.values = {1.1, 2.0, 2.0, 4.0};
  qa::Finding proto;
  auto rows = qa::compareTables(proto, m, &s, {0.25, 0});
  ASSERT_EQ(rows.size(), 4u);
  EXPECT_EQ(rows[0].action, "ok");
  EXPECT_NEAR(rows[0].relError(), 0.1, 1e-12);
  EXPECT_NE(rows[2].action.find("review"), std::string::npos);
  m.indices[1][1] = 0.02;
  rows = qa::compareTables(proto, m, &s, {0.25, 0});
  EXPECT_FALSE(rows[1].hasShipped);
}
