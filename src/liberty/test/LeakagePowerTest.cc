#include "liberty/LibertyReader.hh"

#include <gtest/gtest.h>

#include <cstdlib>

using namespace notch::liberty;

namespace {

std::string casePath(const std::string &name) {
  return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

} // namespace

TEST(LibertyReader, LeakagePowerGroups) {
  LibertyLibrary lib = readLibertyFile(casePath("leakage_power.lib"));
  const LibertyCell *c = lib.cell("ff1");
  ASSERT_NE(c, nullptr);
  ASSERT_EQ(c->leakage_power.size(), 3u);
  EXPECT_DOUBLE_EQ(c->leakage_power[0].value, 0.0091);
  EXPECT_EQ(c->leakage_power[0].when, "CLK&D&!Q");
  EXPECT_EQ(c->leakage_power[0].related_pg_pin, "");
  EXPECT_EQ(c->leakage_power[0].line, 43);
  EXPECT_DOUBLE_EQ(c->leakage_power[1].value, 8.5e-3);
  EXPECT_EQ(c->leakage_power[1].when, "!CLK&!D&Q");
  EXPECT_EQ(c->leakage_power[1].related_pg_pin, "VPWR");
  EXPECT_DOUBLE_EQ(c->leakage_power[2].value, 2);
  EXPECT_EQ(c->leakage_power[2].when, "");
  EXPECT_DOUBLE_EQ(c->cell_leakage_power, 0.0088);
}

TEST(LibertyReader, LeakagePowerWithoutValue) {
  try {
    readLibertyFile(casePath("leakage_power_no_value.lib"));
    FAIL() << "a leakage_power group without value was read";
  } catch (const LibertyError &e) {
    EXPECT_EQ(e.line(), 43);
    EXPECT_NE(std::string(e.what()).find("'value'"), std::string::npos) << e.what();
  }
}

TEST(LibertyReader, KitLeakagePerState) {
  const char *root = std::getenv("PDK_ROOT");
  const char *pdk = std::getenv("PDK");
  std::string path = std::string(root ? root : "/opt/pdk") + "/" + (pdk ? pdk : "sky130A") +
                     "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  LibertyLibrary lib = readLibertyFile(path);
  const LibertyCell *c = lib.cell("sky130_fd_sc_hd__dfxtp_1");
  ASSERT_NE(c, nullptr);
  // One group per state of CLK, D and Q, each a full minterm.
  ASSERT_EQ(c->leakage_power.size(), 8u);
  double sum = 0;
  for (auto &lp : c->leakage_power) {
    EXPECT_GT(lp.value, 0);
    EXPECT_FALSE(lp.when.empty());
    sum += lp.value;
  }
  // cell_leakage_power is their mean, to the file's rounding (1e-5 relative).
  EXPECT_NEAR(sum / 8, c->cell_leakage_power, 1e-5 * c->cell_leakage_power);
}
