// Kit look-up: an unknown kit ("nokit") and broken netlists fail with the
// path (and line) that is wrong, never with a default.
#include "char/Kit.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <string>

using namespace notch;

namespace {
std::string cases() { return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/kit"; }

std::string errorOf(const std::function<void()> &f) {
  try {
    f();
  } catch (const chr::KitError &e) {
    return e.what();
  }
  return "";
}
} // namespace

TEST(Kit, UnknownKitNamesTheMissingPath) {
  auto root = std::filesystem::temp_directory_path().string();
  std::string e = errorOf([&] { chr::findKit(root, "nokit"); });
  EXPECT_NE(e.find("KIT-1"), std::string::npos) << e;
  EXPECT_NE(e.find(root + "/nokit"), std::string::npos) << e;
}

TEST(Kit, NoKitSetIsAnError) {
  std::string e = errorOf([] { chr::findKit("", ""); });
  EXPECT_NE(e.find("KIT-2"), std::string::npos) << e;
}

TEST(Kit, UnterminatedSubcktNamesFileAndLine) {
  std::string f = cases() + "/unterminated_subckt.spice";
  std::string e = errorOf([&] { chr::readSubckt(f, "sky130_fd_sc_hd__inv_1"); });
  EXPECT_NE(e.find("KIT-4 " + f + " line 3"), std::string::npos) << e;
}

TEST(Kit, MissingSubcktNamesFile) {
  std::string f = cases() + "/continued_ports.spice";
  std::string e = errorOf([&] { chr::readSubckt(f, "sky130_fd_sc_hd__dfxtp_4"); });
  EXPECT_NE(e.find("KIT-5 " + f), std::string::npos) << e;
}

TEST(Kit, ContinuedPortListIsRead) {
  auto s = chr::readSubckt(cases() + "/continued_ports.spice", "sky130_fd_sc_hd__dfxtp_1");
  std::vector<std::string> want = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"};
  EXPECT_EQ(s.ports, want);
  EXPECT_EQ(s.line, 2);
}

TEST(Kit, CornerNamesItsModelSection) {
  EXPECT_EQ(chr::modelCorner("tt_025C_1v80"), "tt");
  EXPECT_EQ(chr::modelCorner("ss_n40C_1v44"), "ss");
  std::string e = errorOf([] { chr::modelCorner("nokit_025C_1v80"); });
  EXPECT_NE(e.find("KIT-6"), std::string::npos) << e;
}
