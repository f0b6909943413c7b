// The STA side of the path check is read from OpenSTA's log.
#include "char/Path.hh"

#include <gtest/gtest.h>

#include <string>

using namespace notch;

namespace {
std::string cases() { return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/path"; }
} // namespace

TEST(Path, ReadsNotchPathLinesAmongReportText) {
  auto v = chr::readStaPathReport(cases() + "/good.sta.txt");
  ASSERT_EQ(v.size(), 2u);
  EXPECT_DOUBLE_EQ(v.at("time_unit"), 1e-9);
  EXPECT_DOUBLE_EQ(v.at("d_rise"), 0.297814);
}

TEST(Path, MalformedLineNamesFileAndLine) {
  std::string f = cases() + "/two_values.sta.txt";
  try {
    chr::readStaPathReport(f);
    FAIL() << "accepted a line with two values";
  } catch (const std::runtime_error &e) {
    EXPECT_NE(std::string(e.what()).find("PATH-2 " + f + " line 2"), std::string::npos)
        << e.what();
  }
  EXPECT_THROW(chr::readStaPathReport(cases() + "/missing.sta.txt"), std::runtime_error);
}
