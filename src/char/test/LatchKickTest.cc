// The kicked-latch deck: the clock's closing level from the ff group, the
// two copies' nets, the levels and their .meas cards, the template's fill.
#include "char/LatchKick.hh"
#include "char/test/KitPath.hh"
#include "deck/DeckTemplate.hh"
#include "liberty/LibertyTree.hh"
#include "report/test/Thrown.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

using namespace notch;

namespace {
std::string smallLib() {
  std::ifstream in(std::string(NOTCH_SOURCE_DIR) + "/tests/cases/liberty/good_small.lib");
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

// good_small.lib with one piece of text replaced.
liberty::LibertyLibrary smallLibWith(const std::string &from, const std::string &to) {
  std::string t = smallLib();
  size_t at = t.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos)
    t.replace(at, from.size(), to);
  return liberty::readLiberty(liberty::parseLibertyString(t, "good_small.lib"),
                              "good_small.lib");
}

} // namespace

// Catches a closing level not read from clocked_on, or an edge read the
// wrong way round (a rising-edge master closes with the clock high).
TEST(LatchKick, ClosingLevelFromTheFfGroup) {
  auto rising = smallLibWith("clocked_on : \"CLK\"", "clocked_on : \"CLK\"");
  auto h = chr::closingLevel(*rising.cell("ff1"));
  EXPECT_EQ(h.pin, "CLK");
  EXPECT_TRUE(h.high);
  auto falling = smallLibWith("clocked_on : \"CLK\"", "clocked_on : \"(!CLK)\"");
  h = chr::closingLevel(*falling.cell("ff1"));
  EXPECT_EQ(h.pin, "CLK");
  EXPECT_FALSE(h.high);
  auto gated = smallLibWith("clocked_on : \"CLK\"", "clocked_on : \"CLK&EN\"");
  EXPECT_NE(test::thrownMessage([&] { chr::closingLevel(*gated.cell("ff1")); }).find("KICK-2"),
            std::string::npos);
  auto latch = smallLibWith("ff (\"IQ\", \"IQN\")", "latch (\"IQ\", \"IQN\")");
  std::string e = test::thrownMessage([&] { chr::closingLevel(*latch.cell("ff1")); });
  EXPECT_NE(e.find("KICK-1"), std::string::npos) << e;
  EXPECT_NE(e.find("ff1"), std::string::npos) << e;
}

// Catches copies sharing an output (the slaves would couple), a clock held
// at the open level, or a tie-off held twice.
TEST(LatchKick, TwoCopiesOfTheKitDfxtp1) {
  auto lib = liberty::readLibertyFile(
      test::kitPath("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
  auto dut = chr::readSubckt(test::kitPath("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                             "sky130_fd_sc_hd__dfxtp_1");
  const liberty::LibertyCell &cell = *lib.cell("sky130_fd_sc_hd__dfxtp_1");
  auto n = chr::kickNets(dut, cell, 1.8, 0.5e-15, "");
  EXPECT_EQ(n.portsA, "clk d vgnd vnb vpb vpwr q_a");
  EXPECT_EQ(n.portsB, "clk d vgnd vnb vpb vpwr q_b");
  EXPECT_EQ(n.outA, "q_a");
  EXPECT_EQ(n.holds, "VHOLD_clk clk 0 1.8\nVHOLD_d d 0 0\n");
  EXPECT_NE(n.loads.find("CLOAD_q_a q_a 0 "), std::string::npos) << n.loads;
  EXPECT_NE(n.loads.find("CLOAD_q_b q_b 0 "), std::string::npos) << n.loads;
  // A tie-off on an input stays (and that input is not held again); one on
  // an output is dropped: each copy's output has its own load.
  n = chr::kickNets(dut, cell, 1.8, 0.5e-15, "VTIE_d d 0 1.8\nCQ q 0 1f\n");
  EXPECT_EQ(n.holds, "VHOLD_clk clk 0 1.8\n");
  EXPECT_EQ(n.ties, "VTIE_d d 0 1.8\n");
}

// Catches a level grid other than the options' or a measure that takes the
// first crossing (the kick's own bump) instead of the last.
TEST(LatchKick, LevelsAndTheirMeasuresFillTheTemplate) {
  chr::KickOptions o;
  auto levels = chr::kickLevels(o);
  ASSERT_EQ(levels.size(), 11u);
  EXPECT_DOUBLE_EQ(levels.front(), 1e-6);
  EXPECT_NEAR(levels.back(), 0.1, 1e-15);
  EXPECT_NEAR(levels[1], std::sqrt(10.0) * 1e-6, 1e-18);
  std::string m = chr::kickMeasures(levels);
  EXPECT_NE(m.find(".meas tran kl10 when v(kd)=0.09999999999999999"), std::string::npos) << m;
  EXPECT_EQ(std::count(m.begin(), m.end(), '\n'), 11);
  EXPECT_EQ(m.find("cross=1"), std::string::npos);
  auto t = deck::loadTemplate(std::string(NOTCH_SOURCE_DIR) + "/templates/latch_kick.sp");
  std::map<std::string, std::string> f = {
      {"MODELS", "m.lib"}, {"CORNER", "tt"},     {"DUT_NETLIST", "d.sp"}, {"SCALE", "1e-6"},
      {"TEMP", "25"},      {"VDD", "1.8"},       {"SUBCKT", "x"},         {"TIEOFFS", ""},
      {"PORTS_A", "a"},    {"PORTS_B", "b"},     {"LOADS", ""},           {"HOLDS", ""},
      {"OUT_A", "q_a"},    {"NODE_M0", "m0"},    {"NODE_M1", "m1"},       {"VM0", "0.79"},
      {"VM1", "0.78"},     {"MEASURES", m}};
  auto d = deck::fillTemplate(t, f);
  for (const char *name : {"kvm0", "kvm1", "kvout", "kl0", "kl10"})
    EXPECT_NE(std::find(d.measureNames.begin(), d.measureNames.end(), name),
              d.measureNames.end())
        << name;
  for (const char *p : {"kq", "kt", "kw"})
    EXPECT_NE(std::find(d.params.begin(), d.params.end(), p), d.params.end()) << p;
  EXPECT_NE(d.netlist.find(".nodeset v(xa.m0)=0.79 v(xa.m1)=0.78"), std::string::npos);
}
