#include "check/Leakage.hh"

#include "qa/Findings.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

using namespace notch;
using namespace notch::check;

namespace {
// The units of the fixtures, with the supplies named as the kit's cells name them.
LeakageUnits units() {
  LeakageUnits u;
  u.power = "VPWR";
  u.nwell = "VPB";
  return u;
}

std::string kitLib() {
  const char *root = std::getenv("PDK_ROOT");
  const char *pdk = std::getenv("PDK");
  return std::string(root ? root : "/opt/pdk") + "/" + (pdk ? pdk : "sky130A") +
         "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string casePath() { return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/leakage/states.lib"; }

const LeakageState &stateOf(const std::vector<LeakageState> &s, const std::string &when) {
  for (auto &x : s)
    if (x.when == when)
      return x;
  throw std::runtime_error("no state " + when);
}

// "pin:prime edge state" of each input, e.g. "CLK:011 D:001".
std::string levels(const LeakageState &s) {
  std::string t;
  for (auto &in : s.inputs)
    t += (t.empty() ? "" : " ") + in.pin + ":" + (in.prime ? "1" : "0") + (in.edge ? "1" : "0") +
         (in.state ? "1" : "0");
  return t;
}

std::string errorOf(const liberty::LibertyLibrary &lib, const std::string &cell) {
  try {
    leakageStates(*lib.cell(cell), "states.lib");
  } catch (const std::exception &e) {
    return e.what();
  }
  return "no error";
}

} // namespace

TEST(Leakage, KitFlopStates) {
  liberty::LibertyLibrary lib = liberty::readLibertyFile(kitLib());
  auto s = leakageStates(*lib.cell("sky130_fd_sc_hd__dfxtp_1"), "kit.lib");
  ASSERT_EQ(s.size(), 8u);
  // Q low with D high and the clock high: capture D low, then raise D.
  const LeakageState &a = stateOf(s, "CLK&D&!Q");
  EXPECT_EQ(levels(a), "CLK:011 D:001");
  EXPECT_EQ(a.outputs, (std::map<std::string, bool>{{"Q", false}}));
  EXPECT_DOUBLE_EQ(a.shipped, 0.009126);
  EXPECT_GT(a.line, 0);
  EXPECT_EQ(levels(stateOf(s, "!CLK&D&Q")), "CLK:010 D:111");
  EXPECT_EQ(levels(stateOf(s, "!CLK&!D&Q")), "CLK:010 D:110");
  // With a clear: RESET_B stays inactive while the clock captures.
  auto r = leakageStates(*lib.cell("sky130_fd_sc_hd__dfrtp_1"), "kit.lib");
  const LeakageState &c = stateOf(r, "!RESET_B&CLK&D&!Q");
  EXPECT_EQ(levels(c), "CLK:011 D:001 RESET_B:110");
  EXPECT_EQ(levels(stateOf(r, "RESET_B&!CLK&!D&Q")), "CLK:010 D:110 RESET_B:111");
}

TEST(Leakage, StatesFromTheFfGroup) {
  liberty::LibertyLibrary lib = liberty::readLibertyFile(casePath());
  // Falling-edge clock, next_state !D, the output the inverted state.
  auto s = leakageStates(*lib.cell("negff"), "states.lib");
  ASSERT_EQ(s.size(), 2u);
  EXPECT_EQ(levels(s[0]), "CLK:101 D:111"); // QN high: IQ low, captured from D high
  EXPECT_EQ(levels(s[1]), "CLK:100 D:000");
  EXPECT_EQ(s[1].outputs.at("QN"), false);
}

TEST(Leakage, StateErrors) {
  liberty::LibertyLibrary lib = liberty::readLibertyFile(casePath());
  EXPECT_EQ(errorOf(lib, "latch1").rfind("LEAK-1 states.lib line 66:", 0), 0u)
      << errorOf(lib, "latch1");
  EXPECT_EQ(errorOf(lib, "gated").rfind("LEAK-2 states.lib line ", 0), 0u);
  EXPECT_EQ(errorOf(lib, "badwhen"),
            "LEAK-3 states.lib line 107: when \"D&Q&EN\" names EN, not an input or output pin "
            "of badwhen");
  EXPECT_EQ(errorOf(lib, "stuck").rfind("LEAK-5 states.lib line 127:", 0), 0u);
  EXPECT_EQ(errorOf(lib, "cleared").rfind("LEAK-4 states.lib line 147:", 0), 0u);
}

namespace {

// A power arc of one point: `pin` toggles with `hold` held at `high`.
chr::PowerArc arc(const std::string &pin, const std::string &hold, bool high, double qRise,
                  double qFall) {
  chr::PowerArc a;
  a.pin = pin;
  a.when = (high ? "" : "!") + hold;
  a.hold = hold;
  a.holdHigh = high;
  liberty::LibertyTable t;
  t.indices = {{0.01}};
  t.values = {0.02}; // pJ
  a.tables["rise_power"] = t;
  t.values = {0.0004}; // pJ: below the 1 fJ floor
  a.tables["fall_power"] = t;
  a.leakageRise = {10e-18}; // J
  a.leakageFall = {2e-18};
  a.phase = {2e-9};
  a.outRise = {qRise};
  a.outFall = {qFall};
  return a;
}

} // namespace

TEST(Leakage, EdgesFindTheirAfterEdgeState) {
  liberty::LibertyLibrary lib = liberty::readLibertyFile(kitLib());
  auto s = leakageStates(*lib.cell("sky130_fd_sc_hd__dfxtp_1"), "kit.lib");
  auto e = leakageEdges({arc("CLK", "D", true, 1.8, 1.8), arc("D", "CLK", false, 0.0, 1e-6)}, s,
                        "Q", 1.8);
  ASSERT_EQ(e.size(), 4u);
  EXPECT_EQ(s.at(e[0].state).when, "CLK&D&Q");
  EXPECT_EQ(e[0].table, "rise_power");
  EXPECT_EQ(s.at(e[1].state).when, "!CLK&D&Q");
  EXPECT_EQ(e[1].table, "fall_power");
  EXPECT_EQ(s.at(e[2].state).when, "!CLK&D&!Q");
  EXPECT_EQ(s.at(e[3].state).when, "!CLK&!D&!Q");
  EXPECT_DOUBLE_EQ(e[0].subtracted, 10e-18);
  EXPECT_DOUBLE_EQ(e[0].internal, 0.02);
  EXPECT_DOUBLE_EQ(e[0].window, 2e-9);
  // A state list without the after-edge state: no state, not a wrong one.
  std::vector<LeakageState> one{stateOf(s, "CLK&D&!Q")};
  EXPECT_EQ(leakageEdges({arc("CLK", "D", true, 1.8, 1.8)}, one, "Q", 1.8)[0].state, -1);
}

TEST(Leakage, ReportRowsAndTable) {
  liberty::LibertyLibrary lib = liberty::readLibertyFile(kitLib());
  auto all = leakageStates(*lib.cell("sky130_fd_sc_hd__dfxtp_1"), "kit.lib");
  std::vector<LeakageState> s{stateOf(all, "CLK&D&Q"), stateOf(all, "!CLK&D&Q")};
  LeakageMeasured m0;
  m0.ok = true;
  m0.total = 20e-12;
  m0.vpwr = 0.5e-12;
  m0.total2 = 20.1e-12;
  m0.vpwr2 = 0.501e-12;
  m0.totalG10 = 19.9e-12;
  m0.vpwrG10 = 0.499e-12;
  LeakageMeasured failed; // its run failed: NaN everywhere
  auto edges = leakageEdges({arc("CLK", "D", true, 1.8, 1.8)}, s, "Q", 1.8);
  qa::Finding proto;
  proto.cell = "c";
  CheckResult r = leakageReport(s, {m0, failed}, edges, units(), proto);
  // Per state: settled and gmin rows for both supplies; per edge one row.
  ASSERT_EQ(r.rows.size(), 2u * 4 + 2);
  const CheckRow &settled = r.rows[0];
  EXPECT_EQ(settled.cls, "leakage_settled");
  EXPECT_EQ(settled.pin, "VPWR+VPB");
  EXPECT_DOUBLE_EQ(settled.value, 0.02); // nW
  EXPECT_NEAR(settled.ratio(), 0.1 / 20.1 / 0.01, 1e-9);
  EXPECT_EQ(r.rows[1].cls, "leakage_gmin");
  EXPECT_NEAR(r.rows[1].ratio(), 0.1 / 19.9 / 0.01, 1e-9);
  EXPECT_TRUE(std::isnan(r.rows[4].ratio())); // the failed state's
  const CheckRow &rise = r.rows[8];
  EXPECT_EQ(rise.cls, "leakage_accounting");
  EXPECT_EQ(rise.table, "rise_power");
  EXPECT_DOUBLE_EQ(rise.value, 10e-18 / 1e-12);
  EXPECT_DOUBLE_EQ(rise.reference, 0.5e-12 * 2e-9 / 1e-12);
  // max(5 % of 0.02 pJ, 1 fJ): both 0.001 pJ.
  EXPECT_DOUBLE_EQ(rise.tolerance, 0.001);
  const CheckRow &fall = r.rows[9]; // ends in the failed state
  EXPECT_DOUBLE_EQ(fall.tolerance, 0.001); // the floor
  EXPECT_TRUE(std::isnan(fall.reference));
  // One finding per state, measured against shipped, not a power-class one.
  ASSERT_EQ(r.findings.size(), 2u);
  EXPECT_EQ(r.findings[0].point, "CLK&D&Q");
  EXPECT_EQ(r.findings[0].table, "leakage_power");
  EXPECT_EQ(qa::errorClass(r.findings[0].table), "leakage");
  EXPECT_DOUBLE_EQ(r.findings[0].measured, 0.02);
  EXPECT_DOUBLE_EQ(r.findings[0].shipped, stateOf(all, "CLK&D&Q").shipped);
  EXPECT_EQ(r.findings[0].action.rfind("review: ", 0), 0u) << r.findings[0].action;
  // The table: a row per state, each edge under its state.
  const std::string &t = r.files.at("leakage.tsv");
  EXPECT_NE(t.find("\nrow\tstate\tshipped\tmeasured\t"), std::string::npos);
  EXPECT_NE(t.find("\nstate\tCLK&D&Q\t0.008041\t0.02\t2.487\t"), std::string::npos) << t;
  EXPECT_NE(t.find("\nedge\tCLK&D&Q\t-\t"), std::string::npos);
  EXPECT_NE(t.find("\nstate\t!CLK&D&Q\t0.0081494\tnan\tnan\t"), std::string::npos) << t;
}
