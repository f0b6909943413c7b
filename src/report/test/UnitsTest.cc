#include "report/Units.hh"

#include <gtest/gtest.h>

using notch::report::unitText;

TEST(Units, PrefixedAndPlain) {
  EXPECT_EQ(unitText(1e-9, "W"), "nW");
  EXPECT_EQ(unitText(1e-12, "J"), "pJ");
  EXPECT_EQ(unitText(1e-15, "F"), "fF");
  EXPECT_EQ(unitText(1, "V"), "V");
  EXPECT_EQ(unitText(1e-3 * (1 + 1e-12), "V"), "mV");
  EXPECT_EQ(unitText(2.5e-9, "W"), "2.5e-09W");
}
