// The cell plan read from the shipped Liberty: the kit's starting cells and
// one fixture per pathology (tests/cases/plan).
#include "char/test/KitPath.hh"
#include "plan/CellPlan.hh"

#include <gtest/gtest.h>

#include <memory>

using namespace notch;

namespace {
class CellPlanKit : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    file_ = test::kitPath("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    lib_ = std::make_unique<liberty::LibertyLibrary>(liberty::readLibertyFile(file_));
  }
  static void TearDownTestSuite() { lib_.reset(); }
  static plan::CellPlan planOf(const std::string &cell) {
    const liberty::LibertyCell *c = lib_->cell("sky130_fd_sc_hd__" + cell);
    EXPECT_TRUE(c) << cell;
    return plan::planCell(*c, file_);
  }
  static std::unique_ptr<liberty::LibertyLibrary> lib_;
  static std::string file_;
};
std::unique_ptr<liberty::LibertyLibrary> CellPlanKit::lib_;
std::string CellPlanKit::file_;

std::string fixture(const std::string &name) {
  return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/plan/" + name;
}

plan::CellPlan planFixture(const std::string &name, const std::string &cell) {
  auto lib = liberty::readLibertyFile(fixture(name));
  return plan::planCell(*lib.cell(cell), fixture(name));
}

void expectRole(const plan::CellPlan &p, const std::string &pin, plan::Role role, int tie = -1) {
  const plan::PlannedPin *x = p.pin(pin);
  ASSERT_TRUE(x) << pin;
  EXPECT_EQ(x->role, role) << pin << " is " << plan::roleName(x->role);
  EXPECT_EQ(x->tie, tie) << pin;
}

size_t benched(const plan::CellPlan &p) {
  size_t n = 0;
  for (auto &a : p.arcs)
    n += a.bench != plan::Bench::none;
  return n;
}

void expectRefused(const std::string &name, const std::string &id, int line) {
  std::string what = "(did not throw)";
  try {
    planFixture(name, "nokit_dff");
  } catch (const std::exception &e) {
    what = e.what();
  }
  EXPECT_EQ(what.rfind(id + " ", 0), 0u) << what;
  EXPECT_NE(what.find(name + " line " + std::to_string(line)), std::string::npos) << what;
}
} // namespace

// dfxtp_1: clock, data, stored-state output and the four pg pins; seven
// shipped groups, five of them measured by a bench, each on its admission arc.
TEST_F(CellPlanKit, Dfxtp1) {
  auto p = planOf("dfxtp_1");
  EXPECT_EQ(p.kind, "ff");
  expectRole(p, "CLK", plan::Role::clock);
  EXPECT_TRUE(p.pin("CLK")->high);
  expectRole(p, "D", plan::Role::data);
  expectRole(p, "Q", plan::Role::output);
  expectRole(p, "VPWR", plan::Role::power);
  expectRole(p, "VGND", plan::Role::ground);
  expectRole(p, "VPB", plan::Role::nwell);
  expectRole(p, "VNB", plan::Role::pwell);
  ASSERT_EQ(p.arcs.size(), 7u);
  EXPECT_EQ(benched(p), 5u);
  ASSERT_EQ(p.arcsOf(plan::Bench::clock_to_q).size(), 1u);
  EXPECT_EQ(p.arcsOf(plan::Bench::clock_to_q)[0]->admission, "clock_to_q:Q");
  EXPECT_EQ(p.arcsOf(plan::Bench::clock_to_q)[0]->timingSense, "non_unate");
  EXPECT_EQ(p.arcsOf(plan::Bench::setup_hold).size(), 2u);
  EXPECT_EQ(p.arcsOf(plan::Bench::hidden_power).size(), 2u);
  EXPECT_TRUE(p.flopBenches());
  auto text = plan::planText(p);
  EXPECT_NE(text.find("min_pulse_width\tnot yet characterized: no pulse-width bench yet"),
            std::string::npos) << text;
  EXPECT_NE(text.find("arcs\t5 of 7 characterized"), std::string::npos) << text;
}

// dfxtp_4 plans exactly as dfxtp_1: nothing cell-specific in the code.
TEST_F(CellPlanKit, Dfxtp4LikeDfxtp1) {
  auto a = planOf("dfxtp_1"), b = planOf("dfxtp_4");
  ASSERT_EQ(a.arcs.size(), b.arcs.size());
  for (size_t i = 0; i < a.arcs.size(); ++i) {
    EXPECT_EQ(a.arcs[i].bench, b.arcs[i].bench) << i;
    EXPECT_EQ(a.arcs[i].admission, b.arcs[i].admission) << i;
  }
}

// The asynchronous controls are held inactive at the level their
// expressions give; the D path's arcs keep their benches.
TEST_F(CellPlanKit, ClearAndPresetHeldInactive) {
  auto r = planOf("dfrtp_2");
  expectRole(r, "RESET_B", plan::Role::clear, 1);
  EXPECT_FALSE(r.pin("RESET_B")->high); // clear : "!RESET_B" is active low
  auto s = planOf("dfstp_1");
  expectRole(s, "SET_B", plan::Role::preset, 1);
  auto bb = planOf("dfbbp_1");
  expectRole(bb, "RESET_B", plan::Role::clear, 1);
  expectRole(bb, "SET_B", plan::Role::preset, 1);
  expectRole(bb, "Q", plan::Role::output);
  expectRole(bb, "Q_N", plan::Role::other_output);
  for (auto &a : r.arcs) {
    if (a.timingType == "clear" || a.timingType == "recovery_rising") {
      EXPECT_EQ(a.bench, plan::Bench::none) << a.timingType;
    }
  }
}

// Side inputs of next_state are held where the data pin passes: scan
// disabled (SCE 0) on sdfxtp_1, the enable on (DE 1) on edfxtp_1.
TEST_F(CellPlanKit, SideInputsSensitizeTheDataPath) {
  auto s = planOf("sdfxtp_1");
  expectRole(s, "D", plan::Role::data);
  expectRole(s, "SCE", plan::Role::side, 0);
  expectRole(s, "SCD", plan::Role::side, 0);
  auto e = planOf("edfxtp_1");
  expectRole(e, "D", plan::Role::data);
  expectRole(e, "DE", plan::Role::side, 1);
  for (auto &a : s.arcs) {
    if (a.pin == "SCD" || a.pin == "SCE") {
      EXPECT_EQ(a.bench, plan::Bench::none) << a.pin << " " << a.timingType;
    }
  }
}

// A latch and a clock gate: roles read, every arc listed, none benched yet.
TEST_F(CellPlanKit, LatchAndClockGateNotYet) {
  auto l = planOf("dlxtp_1");
  EXPECT_EQ(l.kind, "latch");
  expectRole(l, "GATE", plan::Role::enable);
  expectRole(l, "D", plan::Role::data);
  EXPECT_EQ(benched(l), 0u);
  EXPECT_FALSE(l.arcs.empty());
  EXPECT_FALSE(l.flopBenches());
  auto g = planOf("dlclkp_2");
  EXPECT_EQ(g.kind, "statetable");
  expectRole(g, "M0", plan::Role::internal);
  expectRole(g, "GCLK", plan::Role::other_output);
  EXPECT_EQ(benched(g), 0u);
  for (auto &a : g.arcs)
    EXPECT_NE(a.reason.find("statetable"), std::string::npos) << a.pin;
}

// Every starting cell plans, and lists every shipped timing and power group.
TEST_F(CellPlanKit, EveryStartingCellPlans) {
  for (const char *c : {"dfxtp_1", "dfxtp_4", "dfrtp_2", "dfstp_1", "dfbbp_1", "sdfxtp_1",
                        "edfxtp_1", "dlxtp_1", "dlclkp_2"}) {
    auto p = planOf(c);
    size_t groups = 0;
    for (auto &pin : lib_->cell(p.cell)->pins)
      groups += pin.timing.size() + pin.internal_power.size();
    EXPECT_EQ(p.arcs.size(), groups) << c;
  }
}

// A falling-edge clock: only the falling_edge arc is clock-to-Q; an enable
// is held 1 and an active-high clear 0; the inverted output is loaded.
TEST(CellPlan, FallingEdgeWithEnableAndClear) {
  auto p = planFixture("falling_edge_enable.lib", "nokit_dffn");
  expectRole(p, "CLK_N", plan::Role::clock);
  EXPECT_FALSE(p.pin("CLK_N")->high);
  expectRole(p, "EN", plan::Role::side, 1);
  expectRole(p, "RST", plan::Role::clear, 0);
  expectRole(p, "QN", plan::Role::other_output);
  ASSERT_EQ(p.arcsOf(plan::Bench::clock_to_q).size(), 1u);
  EXPECT_EQ(p.arcsOf(plan::Bench::clock_to_q)[0]->timingType, "falling_edge");
}

// Pathologies are refused naming the file and the group's line.
TEST(CellPlan, RefusalsNameFileAndLine) {
  expectRefused("no_data_path.lib", "PLAN-4", 44);
  expectRefused("two_state_groups.lib", "PLAN-1", 48);
  expectRefused("unknown_pg_type.lib", "PLAN-3", 49);
}
