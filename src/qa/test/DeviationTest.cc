// Deviations, their aggregates and the class floors of relative errors.
#include "qa/Deviation.hh"
#include "qa/Findings.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace notch;
using namespace notch::qa;

// NaN anywhere makes the figure NaN (std::max would have dropped it).
TEST(Deviation, NanIsNeverDropped) {
  std::vector<Deviation> d = {{1.1, 1, 0.01}, {std::nan(""), 1, 0.01}, {0.9, 1, 0.01}};
  for (auto a : {Aggregate::median, Aggregate::max, Aggregate::min})
    EXPECT_TRUE(std::isnan(aggregate(d, a)));
  EXPECT_TRUE(std::isnan(aggregate({}, Aggregate::max)));
  EXPECT_TRUE(std::isnan(aggregate({{1, 1, 0}}, Aggregate::max))); // zero scale
}

// |d| over the scale, and k scales every deviation about its reference.
TEST(Deviation, AggregatesAndPerturbation) {
  std::vector<Deviation> d = {{1.1, 1, 0.01}, {0.8, 1, 0.01}, {1.05, 1, 0.01}};
  EXPECT_NEAR(aggregate(d, Aggregate::median), 10, 1e-9);
  EXPECT_NEAR(aggregate(d, Aggregate::max), 20, 1e-9);
  EXPECT_NEAR(aggregate(d, Aggregate::min), 5, 1e-9);
  EXPECT_NEAR(aggregate(d, Aggregate::max, 2), 40, 1e-9);
  EXPECT_NEAR(aggregate(d, Aggregate::max, -0.5), 10, 1e-9);
  EXPECT_EQ(aggregate(d, Aggregate::max, 0), 0);
}

// The floors are the mission's own figures: 2 ps for times, 1 fJ for energies.
TEST(Findings, ClassFloorsAreTheMissionFigures) {
  ClassFloors f;
  EXPECT_EQ(f.time, 2e-12);
  EXPECT_EQ(f.energy, 1e-15);
  EXPECT_EQ(errorClass("cell_rise"), "delay");
  EXPECT_EQ(errorClass("cell_fall"), "delay");
  EXPECT_EQ(errorClass("fall_transition"), "transition");
  EXPECT_EQ(errorClass("rise_constraint"), "constraint");
  EXPECT_EQ(errorClass("fall_power"), "power");
  EXPECT_EQ(errorClass("leakage_power"), "leakage");
  EXPECT_EQ(errorClass("tau"), "");
}

// A shipped value under the floor is compared against the floor, and the row
// says so; one above it against itself.
TEST(Findings, FloorAppliesUnderItOnly) {
  liberty::LibertyTable m, s;
  m.indices = s.indices = {{0.01, 0.5}};
  s.values = {-0.00024, 0.01};
  m.values = {0.0005, 0.011};
  Finding proto;
  proto.table = "rise_power";
  auto rows = compareTables(proto, m, &s, {0.40, 0.001});
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_TRUE(rows[0].floorApplied());
  EXPECT_NEAR(rows[0].relError(), 0.74, 1e-12);
  EXPECT_NE(rows[0].action.find("of the floor"), std::string::npos) << rows[0].action;
  EXPECT_FALSE(rows[1].floorApplied());
  EXPECT_NEAR(rows[1].relError(), 0.1, 1e-12);
  auto d = classDeviations(rows, "power");
  EXPECT_NEAR(aggregate(d, Aggregate::median), 42, 1e-9);
}

// What is written is what is read: the floor survives the file.
TEST(Findings, WrittenRowsReadBack) {
  liberty::LibertyTable m, s;
  m.indices = s.indices = {{0.01}};
  s.values = {-0.00024};
  m.values = {0.0005};
  Finding proto;
  proto.cell = "c";
  proto.table = "rise_power";
  proto.unit = "pJ";
  auto rows = compareTables(proto, m, &s, {0.40, 0.001});
  std::string path = ::testing::TempDir() + "/findings_roundtrip.tsv";
  writeFindings(path, rows);
  auto back = readFindings(path);
  ASSERT_EQ(back.size(), 1u);
  EXPECT_EQ(back[0].unit, "pJ");
  EXPECT_NEAR(back[0].floor, 0.001, 1e-15);
  EXPECT_NEAR(back[0].relError(), rows[0].relError(), 1e-6);
}
