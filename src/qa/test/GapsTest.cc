#include "qa/Gaps.hh"

#include <gtest/gtest.h>
#include <cmath>

using namespace notch::qa;

TEST(Gaps, FourVerdicts) {
  std::vector<GapRow> gaps = {{"plain_delay", "", "", "", "", 2}};
  Check miss{"plain_delay", "", 33, "<=", 25};
  Check met{"plain_delay", "", 20, "<=", 25};
  Check otherMiss{"ext_delay", "", 12, "<=", 10};
  Check otherMet{"ext_delay", "", 5, "<=", 10};
  EXPECT_EQ(gate(miss, gaps), Verdict::Gap);
  EXPECT_EQ(gate(met, gaps), Verdict::StaleGap);
  EXPECT_EQ(gate(otherMiss, gaps), Verdict::Fail);
  EXPECT_EQ(gate(otherMet, gaps), Verdict::Pass);
}

TEST(Gaps, MissingMeasurementNeverPasses) {
  Check c{"x", "", std::nan(""), "<=", 1};
  EXPECT_FALSE(c.passes());
}

TEST(Gaps, RepoListParsesAndNamesBadLines) {
  auto rows = readGaps(std::string(NOTCH_SOURCE_DIR) + "/GAPS.tsv");
  for (auto &r : rows)
    EXPECT_FALSE(r.id.empty());
  EXPECT_THROW(readGaps(std::string(NOTCH_SOURCE_DIR) + "/tests/cases/gaps/bad_columns.tsv"),
               std::runtime_error);
  try {
    readGaps(std::string(NOTCH_SOURCE_DIR) + "/tests/cases/gaps/bad_columns.tsv");
  } catch (const std::runtime_error &e) {
    EXPECT_NE(std::string(e.what()).find("bad_columns.tsv line 3"), std::string::npos) << e.what();
  }
}
