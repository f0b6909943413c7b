#include "char/LibertyBuild.hh"
#include "char/test/KitPath.hh"
#include "liberty/LibertyWriter.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <sstream>

using namespace notch;

namespace {
std::string kitLib() {
  return test::kitPath("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

chr::CellModel hiddenPowerModel() {
  chr::CellModel m;
  m.cell = "sky130_fd_sc_hd__dfxtp_1";
  chr::PowerArc a;
  a.pin = "CLK";
  a.when = "D";
  a.related_pg_pin = "VPWR";
  liberty::LibertyTable t;
  t.template_name = "power_inputs_1";
  t.indices = {{0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5}};
  t.values = {1, 2, 3, 4, 5, 6, 7};
  a.tables["rise_power"] = t;
  m.power.arcs.push_back(a);
  return m;
}
} // namespace

// A one-index table is one row of values (OpenSTA warns on seven rows of one).
TEST(LibertyBuild, OneIndexTableIsOneRow) {
  auto shipped = liberty::readLibertyFile(kitLib());
  auto m = hiddenPowerModel();
  auto lib = chr::buildLibrary(shipped, "t", {&m});
  std::ostringstream o;
  liberty::writeLiberty(o, *lib);
  auto back = liberty::parseLibertyString(o.str(), "built.lib");
  auto cell = back->find("cell", "sky130_fd_sc_hd__dfxtp_1");
  ASSERT_TRUE(cell);
  auto clk = cell->find("pin", "CLK");
  ASSERT_TRUE(clk);
  auto ip = clk->groupsOf("internal_power");
  ASSERT_EQ(ip.size(), 1u);
  EXPECT_EQ(ip[0]->attr("when")->values[0].text, "D");
  EXPECT_EQ(ip[0]->attr("related_pg_pin")->values[0].text, "VPWR");
  auto rp = ip[0]->find("rise_power", "power_inputs_1");
  ASSERT_TRUE(rp);
  ASSERT_EQ(rp->attr("values")->values.size(), 1u);
  // The template the table names is written too.
  EXPECT_TRUE(back->find("power_lut_template", "power_inputs_1"));
}

// A point without a value is never written as a number.
TEST(LibertyBuild, MissingPointIsAnError) {
  auto shipped = liberty::readLibertyFile(kitLib());
  auto m = hiddenPowerModel();
  m.power.arcs[0].tables["rise_power"].values[3] = std::nan("");
  EXPECT_THROW(chr::buildLibrary(shipped, "t", {&m}), std::runtime_error);
}
