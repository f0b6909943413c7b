#include "mtbf/Mtbf.hh"

#include <gtest/gtest.h>
#include <cmath>

using namespace notch::mtbf;

// The mission's check: 1 GHz clock, 100 MHz data, 20 ps window.
TEST(Mtbf, EntryRateTwoMillionPerSecond) {
  EXPECT_DOUBLE_EQ(entryRate(100e6, 1e9, 20e-12), 2.0e6);
}

TEST(Mtbf, ZeroResolutionTimeIsInverseEntryRate) {
  ResolutionModel m{25e-12, 20e-12};
  EXPECT_NEAR(mtbf(m, 0.0, 100e6, 1e9), 1.0 / 2.0e6, 1e-18);
}

TEST(Mtbf, GrowsByETimesPerTau) {
  ResolutionModel m{25e-12, 20e-12};
  double a = mtbf(m, 500e-12, 100e6, 1e9), b = mtbf(m, 525e-12, 100e6, 1e9);
  EXPECT_NEAR(b / a, std::exp(1.0), 1e-9);
}

TEST(Mtbf, ChainResolutionTime) {
  // Two stages at 1 GHz: one period less setup and clock-to-Q.
  EXPECT_NEAR(resolutionTime(2, 1e-9, 50e-12, 300e-12), 650e-12, 1e-21);
  EXPECT_NEAR(resolutionTime(3, 1e-9, 50e-12, 300e-12), 1300e-12, 1e-21);
  EXPECT_DOUBLE_EQ(resolutionTime(1, 1e-9, 50e-12, 300e-12), 0.0);
}

TEST(Mtbf, RejectsNonsense) {
  EXPECT_THROW(mtbf(ResolutionModel{0, 1e-12}, 1e-9, 1, 1), std::invalid_argument);
  EXPECT_THROW(resolutionTime(0, 1e-9, 0, 0), std::invalid_argument);
}
