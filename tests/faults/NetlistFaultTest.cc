// The planted circuit fault (test code) touches exactly the master feedback
// inverter's pfet.
#include "NetlistFault.hh"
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

TEST(NetlistFault, DoublesOnlyTheFeedbackPfetOfTheKitDfxtp1) {
  auto dut = chr::readSubckt(kitNetlist(), "sky130_fd_sc_hd__dfxtp_1");
  std::string before = dut.text;
  EXPECT_EQ(fault::doubleFeedbackLength(dut, "a_634_159#"), "X10");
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

TEST(NetlistFault, ExtractedUnitsKeepTheirForm) {
  chr::Subckt s;
  s.name = "x";
  s.file = "inline";
  s.text = ".subckt x M1 VPWR\n"
           "X9 VPWR M1 a_561_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=0.42 l=0.15\n.ends\n";
  fault::doubleFeedbackLength(s, "M1");
  EXPECT_NE(s.text.find("w=0.42 l=0.3"), std::string::npos) << s.text;
}

TEST(NetlistFault, AmbiguousDeviceIsRefusedNamingFileAndLine) {
  std::string f = std::string(NOTCH_SOURCE_DIR) + "/tests/cases/kit/feedback_two_candidates.spice";
  auto dut = chr::readSubckt(f, "twofb");
  try {
    fault::doubleFeedbackLength(dut, "M1");
    FAIL() << "two candidates accepted";
  } catch (const std::runtime_error &e) {
    EXPECT_NE(std::string(e.what()).find("FAULT-2 " + f + " line 3"), std::string::npos)
        << e.what();
  }
}

