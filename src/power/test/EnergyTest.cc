#include "power/Energy.hh"

#include <gtest/gtest.h>

using namespace notch::power;

TEST(Energy, SubtractsSettledLeakage) {
  // 1.8 V, 10 fC drawn in 2 ns while the settled state draws 5 nA.
  auto e = edgeEnergy(1.8, -10e-15, -5e-9, 2e-9);
  EXPECT_NEAR(e.total, 18e-15, 1e-27);
  EXPECT_NEAR(e.leakage, 1.8e-17, 1e-29);
  EXPECT_NEAR(e.internal(), 18e-15 - 1.8e-17, 1e-27);
}

TEST(Energy, NegativeInternalEnergyIsKept) {
  // An edge that returns charge to the supply has negative internal energy,
  // as the kit's D rise_power does; it is not clipped.
  auto e = edgeEnergy(1.8, 1e-15, 0, 1e-9);
  EXPECT_LT(e.internal(), 0);
}

TEST(Energy, InputCapacitanceFromCharge) {
  EXPECT_NEAR(inputCapacitance(1.8, -3.6e-15), 2e-15, 1e-27);
}
