// The master-latch row of cells/latch_nodes.tsv, checked against the netlist:
// the shipped rows pass on the kit's netlist, Magic's extraction and the
// kit's CDL; a wrong row fails naming the table's line, never a default.
#include "char/LatchNodes.hh"
#include "char/Metastability.hh"
#include "char/test/KitPath.hh"
#include "report/AtomicFile.hh"
#include "report/test/Thrown.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

using namespace notch;

namespace {
const std::string kDfxtp1 = "sky130_fd_sc_hd__dfxtp_1";
const std::string kDfxtp4 = "sky130_fd_sc_hd__dfxtp_4";

std::string shippedTable() { return std::string(NOTCH_SOURCE_DIR) + "/cells/latch_nodes.tsv"; }

chr::Subckt kitCell(const std::string &cell) {
  return chr::readSubckt(test::kitPath("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                         cell);
}

// A table of its own for one test: a comment, the header, then `rows`, so
// the first row is on line 3.
std::string tableOf(const std::string &name, const std::string &rows) {
  auto p = std::filesystem::temp_directory_path() / ("notch_latch_nodes_" + name + ".tsv");
  report::writeFileAtomic(p.string(), "# " + name + "\ncell\tm0\tm1\n" + rows);
  return p.string();
}

// The pins the kit's flops read with (what their cell plans give), and the
// inline latches' GATE as a clock too.
chr::LatchPorts ports() { return {"VPWR", "VGND", "D", {"CLK", "GATE"}}; }

std::string row(const std::string &cell, const std::string &m0, const std::string &m1) {
  return cell + "\t" + m0 + "\t" + m1 + "\n";
}

// The message of a row that must fail, read for its id and the table's line.
std::string failure(const std::string &table, const chr::Subckt &dut) {
  return test::thrownMessage([&] { chr::readLatchNodes(table, dut, ports()); });
}
} // namespace

// Catches a shipped row that does not fit the kit's netlist, or a check that
// refuses the kit's own master latch.
TEST(LatchNodes, KitDfxtp1RowPasses) {
  auto n = chr::readLatchNodes(shippedTable(), kitCell(kDfxtp1), ports());
  EXPECT_EQ(n.m0, "a_466_413#");
  EXPECT_EQ(n.m1, "a_634_159#");
  EXPECT_EQ(n.line, 10);
}

TEST(LatchNodes, KitDfxtp4RowPasses) {
  auto n = chr::readLatchNodes(shippedTable(), kitCell(kDfxtp4), ports());
  EXPECT_EQ(n.m0, "a_475_413#");
  EXPECT_EQ(n.m1, "a_634_183#");
  EXPECT_EQ(n.line, 11);
}

// Magic's form: drain and source the other way round, ad=/as= before w=,
// parasitic C lines. (The fixture's one LVS error is the output inverter's
// gate, off the master latch.)
TEST(LatchNodes, MagicExtractionOfDfxtp1Passes) {
  auto dut = chr::readSubckt(
      std::string(NOTCH_SOURCE_DIR) + "/tests/cases/lvs/dfxtp_1.broken_gate.spice", kDfxtp1);
  auto n = chr::readLatchNodes(shippedTable(), dut, ports());
  EXPECT_EQ(n.m0, "a_466_413#");
}

// The kit's CDL names the master M0, M1 and the slave S0, S1 (M lines, `+`
// continuations, upper-case .SUBCKT): the designers' names pass, and the
// slave pair -- cross-coupled too -- fails only because D does not enter there.
TEST(LatchNodes, KitCdlNamesAgree) {
  auto dut = chr::readSubckt(test::kitPath("libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"),
                             kDfxtp1);
  EXPECT_EQ(chr::readLatchNodes(tableOf("cdl_master", row(kDfxtp1, "M0", "M1")), dut, ports()).line, 3);
  std::string t = tableOf("cdl_slave", row(kDfxtp1, "S0", "S1"));
  std::string e = failure(t, dut);
  EXPECT_NE(e.find("LATCH-7 " + t + " line 3: M0 S0 is not the node the data pin d enters"),
            std::string::npos)
      << e;
}

// Catches a check that only looks for the names, or reads the inverter's
// direction either way.
TEST(LatchNodes, SwappedNodesFailNamingTheLine) {
  std::string t = tableOf("swapped", row(kDfxtp4, "a_475_413#", "a_634_183#") +
                                         row(kDfxtp1, "a_634_159#", "a_466_413#"));
  std::string e = failure(t, kitCell(kDfxtp1));
  EXPECT_NE(e.find("LATCH-5 " + t + " line 4: M1 a_466_413# is not the output of a static "
                   "inverter whose input is M0 a_634_159#"),
            std::string::npos)
      << e;
  EXPECT_NE(e.find("subckt " + kDfxtp1 + " ("), std::string::npos) << e;
}

TEST(LatchNodes, MissingNodeFailsNamingTheLine) {
  std::string t = tableOf("missing", row(kDfxtp1, "a_466_413#", "a_634_183#"));
  std::string e = failure(t, kitCell(kDfxtp1));
  EXPECT_NE(e.find("LATCH-4 " + t + " line 3: no net a_634_183#"), std::string::npos) << e;
}

// The slave latch: its cross-coupled pair is not where D enters; two of its
// nodes that are not a pair fail the inverter.
TEST(LatchNodes, SlaveLatchNodesFail) {
  std::string t = tableOf("slave", row(kDfxtp1, "a_891_413#", "a_1059_315#"));
  std::string e = failure(t, kitCell(kDfxtp1));
  EXPECT_NE(e.find("LATCH-7 " + t + " line 3: M0 a_891_413#"), std::string::npos) << e;
  t = tableOf("slave_unpaired", row(kDfxtp1, "a_891_413#", "a_975_413#"));
  e = failure(t, kitCell(kDfxtp1));
  EXPECT_NE(e.find("LATCH-5 " + t + " line 3:"), std::string::npos) << e;
}

// The clock inverter is a static inverter with nothing feeding back.
TEST(LatchNodes, ClockInverterNodesFail) {
  std::string t = tableOf("clock", row(kDfxtp1, "a_27_47#", "a_193_47#"));
  std::string e = failure(t, kitCell(kDfxtp1));
  EXPECT_NE(e.find("LATCH-6 " + t + " line 3: no pull-up from M1 a_193_47#"), std::string::npos)
      << e;
}

// Catches a feedback check satisfied by the pull-down alone.
TEST(LatchNodes, FeedbackPfetRemovedFails) {
  std::string f = std::string(NOTCH_SOURCE_DIR) + "/tests/cases/kit/dfxtp_1_no_feedback_pfet.spice";
  auto dut = chr::readSubckt(f, kDfxtp1);
  std::string e = failure(shippedTable(), dut);
  EXPECT_NE(e.find("LATCH-6 " + shippedTable() + " line 10: no pull-up from M1 a_634_159# back "
                   "to M0 a_466_413#"),
            std::string::npos)
      << e;
  EXPECT_NE(e.find("(" + f + " line 5)"), std::string::npos) << e;
}

// A latch whose feedback has its clocked device on the rail's side, inline.
chr::Subckt railSideLatch(const std::string &pullUpGate) {
  chr::Subckt s;
  s.name = "lat";
  s.file = "inline";
  s.line = 1;
  s.ports = {"D", "GATE", "VGND", "VPWR"};
  s.text = ".subckt lat D GATE VGND VPWR\n"
           "XI1 VPWR D db VPWR pfet_01v8\nXI2 VGND D db VGND nfet_01v8\n"
           "XC1 VPWR GATE gb VPWR pfet_01v8\nXC2 VGND GATE gb VGND nfet_01v8\n"
           "XE1 db GATE M0 VGND nfet_01v8\nXE2 db gb M0 VPWR pfet_01v8\n"
           "XF1 VPWR M0 M1 VPWR pfet_01v8\nXF2 VGND M0 M1 VGND nfet_01v8\n"
           "XU1 VPWR " + pullUpGate + " x VPWR pfet_01v8\nXU2 x M1 M0 VPWR pfet_01v8\n"
           "XD1 VGND gb y VGND nfet_01v8\nXD2 y M1 M0 VGND nfet_01v8\n.ends\n";
  return s;
}

// Catches a feedback check satisfied by the pull-up alone, one that takes
// any device in series for a clocked one, or one that looks for the clocked
// device on M0's side only.
TEST(LatchNodes, FeedbackNeedsBothRailsThroughClockedDevices) {
  std::string t = tableOf("both_rails", row(kDfxtp1, "a_466_413#", "a_634_159#"));
  auto dut = kitCell(kDfxtp1);
  size_t at = dut.text.find("X14 ");
  ASSERT_NE(at, std::string::npos);
  dut.text.erase(at, dut.text.find('\n', at) + 1 - at);
  std::string e = failure(t, dut);
  EXPECT_NE(e.find("LATCH-6 " + t + " line 3: no pull-down from M1 a_634_159#"),
            std::string::npos)
      << e;
  t = tableOf("rail_side", row("lat", "M0", "M1"));
  EXPECT_EQ(chr::readLatchNodes(t, railSideLatch("GATE"), ports()).line, 3);
  e = failure(t, railSideLatch("D"));
  EXPECT_NE(e.find("LATCH-6 " + t + " line 3: no pull-up from M1 M1"), std::string::npos) << e;
  EXPECT_NE(e.find("(inline line 1)"), std::string::npos) << e;
}

// The table itself: no row, two rows, a row that is not three fields, no file.
TEST(LatchNodes, TableFaultsNameFileAndLine) {
  auto dut = kitCell(kDfxtp1);
  std::string t = tableOf("none", row(kDfxtp4, "a_475_413#", "a_634_183#"));
  std::string e = failure(t, dut);
  EXPECT_NE(e.find("LATCH-8 " + t + ": no row for " + kDfxtp1), std::string::npos) << e;
  t = tableOf("twice", row(kDfxtp1, "a_466_413#", "a_634_159#") +
                           row(kDfxtp1, "a_466_413#", "a_634_159#"));
  e = failure(t, dut);
  EXPECT_NE(e.find("LATCH-3 " + t + " line 4: a second row for " + kDfxtp1 +
                   " (the first on line 3)"),
            std::string::npos)
      << e;
  t = tableOf("spaces", kDfxtp1 + " a_466_413# a_634_159#\n");
  e = failure(t, dut);
  EXPECT_NE(e.find("LATCH-2 " + t + " line 3"), std::string::npos) << e;
  e = failure(t + ".absent", dut);
  EXPECT_NE(e.find("LATCH-1 cannot read " + t + ".absent"), std::string::npos) << e;
}
