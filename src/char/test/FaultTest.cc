// The length fault touches exactly the master feedback inverter's pfet.
#include "char/Fault.hh"
#include "char/test/KitPath.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

using namespace notch;

namespace {
std::string kitNetlist() {
  return test::kitPath("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
}
} // namespace

TEST(Fault, DoublesOnlyTheFeedbackPfetOfTheKitDfxtp1) {
  auto dut = chr::readSubckt(kitNetlist(), "sky130_fd_sc_hd__dfxtp_1");
  std::string before = dut.text;
  EXPECT_EQ(chr::doubleFeedbackLength(dut, "a_634_159#"), "X10");
  EXPECT_NE(dut.text.find("X10 a_561_413# a_634_159# VPWR VPB sky130_fd_pr__pfet_01v8_hvt "
                          "w=420000u l=300000u"),
            std::string::npos)
      << dut.text;
  // Every other line is as it was.
  size_t changed = 0;
  for (size_t a = 0, b = 0; a < before.size() && b < dut.text.size();) {
    size_t ea = before.find('\n', a), eb = dut.text.find('\n', b);
    changed += before.substr(a, ea - a) != dut.text.substr(b, eb - b);
    a = ea + 1;
    b = eb + 1;
  }
  EXPECT_EQ(changed, 1u);
}

TEST(Fault, ExtractedUnitsKeepTheirForm) {
  chr::Subckt s;
  s.name = "x";
  s.file = "inline";
  s.text = ".subckt x M1 VPWR\n"
           "X9 VPWR M1 a_561_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=0.42 l=0.15\n.ends\n";
  chr::doubleFeedbackLength(s, "M1");
  EXPECT_NE(s.text.find("w=0.42 l=0.3"), std::string::npos) << s.text;
}

TEST(Fault, AmbiguousDeviceIsRefusedNamingFileAndLine) {
  std::string f = std::string(NOTCH_SOURCE_DIR) + "/tests/cases/kit/feedback_two_candidates.spice";
  auto dut = chr::readSubckt(f, "twofb");
  try {
    chr::doubleFeedbackLength(dut, "M1");
    FAIL() << "two candidates accepted";
  } catch (const std::runtime_error &e) {
    EXPECT_NE(std::string(e.what()).find("FAULT-2 " + f + " line 3"), std::string::npos)
        << e.what();
  }
}

namespace {
chr::CellModel writeFaultModel() {
  chr::CellModel m;
  m.cell = "sky130_fd_sc_hd__dfxtp_1";
  m.kind = "plain";
  m.power.pinCaps["CLK"] = {0.0015, 0.0016};
  liberty::LibertyTable t;
  t.values = {0.05, -0.02};
  chr::ConstraintArc setup, hold;
  setup.timing_type = "setup_rising";
  setup.tables["rise_constraint"] = t;
  hold.timing_type = "hold_rising";
  hold.tables["rise_constraint"] = t;
  m.constraints.arcs = {setup, hold};
  for (const char *when : {"CLK", "!CLK"}) {
    chr::PowerArc a;
    a.pin = "D";
    a.when = when;
    liberty::LibertyTable r, f;
    r.values = {1, 2};
    f.values = {3, 4};
    a.tables["rise_power"] = r;
    a.tables["fall_power"] = f;
    m.power.arcs.push_back(a);
  }
  return m;
}
} // namespace

// Each write fault changes exactly what it names, and nothing else.
TEST(Fault, WriteFaultsTouchOnlyTheirOwnEntries) {
  auto m = writeFaultModel();
  chr::plantWriteFault(m, "cap-double");
  EXPECT_DOUBLE_EQ(m.power.pinCaps["CLK"].rise, 0.003);
  EXPECT_DOUBLE_EQ(m.power.pinCaps["CLK"].fall, 0.0032);

  m = writeFaultModel();
  chr::plantWriteFault(m, "setup-low");
  EXPECT_DOUBLE_EQ(m.constraints.arcs[0].tables["rise_constraint"].values[0], 0.04);
  EXPECT_DOUBLE_EQ(m.constraints.arcs[0].tables["rise_constraint"].values[1], -0.016);
  EXPECT_DOUBLE_EQ(m.constraints.arcs[1].tables["rise_constraint"].values[0], 0.05);

  m = writeFaultModel();
  chr::plantWriteFault(m, "when-swap:D");
  EXPECT_EQ(m.power.arcs[0].when, "!CLK");
  EXPECT_EQ(m.power.arcs[1].when, "CLK");
  EXPECT_EQ(m.power.arcs[0].tables["rise_power"].values[0], 1);

  m = writeFaultModel();
  chr::plantWriteFault(m, "power-swap:D");
  EXPECT_EQ(m.power.arcs[0].tables["rise_power"].values[0], 3);
  EXPECT_EQ(m.power.arcs[0].tables["fall_power"].values[1], 2);
  EXPECT_EQ(m.power.arcs[0].when, "CLK");
}

// A fault that finds nothing to change, or an unknown one, is refused.
TEST(Fault, WriteFaultThatChangesNothingIsRefused) {
  auto m = writeFaultModel();
  EXPECT_THROW(chr::plantWriteFault(m, "power-swap:CLK"), std::runtime_error);
  EXPECT_THROW(chr::plantWriteFault(m, "when-swap:Q"), std::runtime_error);
  EXPECT_FALSE(chr::isWriteFault("when-swap"));
  EXPECT_FALSE(chr::isWriteFault("cap-double:D"));
  EXPECT_TRUE(chr::isWriteFault("power-swap:CLK"));
  EXPECT_FALSE(chr::isWriteFault("log10"));
}
