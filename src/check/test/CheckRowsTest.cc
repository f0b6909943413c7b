#include "check/CheckRows.hh"

#include "report/AtomicFile.hh"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <gtest/gtest.h>

using namespace notch::check;

TEST(CheckRows, RatioIsDistanceOverTolerance) {
  CheckRow r;
  r.value = 1.05;
  r.reference = 1.0;
  r.tolerance = 0.05;
  EXPECT_NEAR(r.ratio(), 1.0, 1e-12);
  r.value = 0.9;
  EXPECT_NEAR(r.ratio(), 2.0, 1e-12);
  r.reference = std::nan("");
  EXPECT_TRUE(std::isnan(r.ratio()));
}

TEST(CheckRows, WrittenAndReadBackAlike) {
  CheckRow a;
  a.cls = "pin_cap";
  a.pin = "CLK";
  a.arc = "-";
  a.table = "rise_capacitance";
  a.value = 0.0017;
  a.reference = 0.00168;
  a.tolerance = 0.000084;
  a.unit = "pF";
  a.note = "delay match";
  CheckRow b = a;
  b.reference = std::nan(""); // a failed run keeps its row
  auto dir = std::filesystem::temp_directory_path() / "notch_check_rows";
  std::filesystem::create_directories(dir);
  std::string path = (dir / "x.check.tsv").string();
  notch::report::writeFileAtomic(path, checkRowsText("c", "k", "plain", {a, b}));
  auto rows = readCheckRows(path);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].cls, "pin_cap");
  EXPECT_EQ(rows[0].table, "rise_capacitance");
  EXPECT_NEAR(rows[0].ratio(), a.ratio(), 1e-8);
  EXPECT_TRUE(std::isnan(rows[1].reference));
}

TEST(CheckRows, NonPositiveToleranceNamesFileAndLine) {
  auto dir = std::filesystem::temp_directory_path() / "notch_check_rows";
  std::filesystem::create_directories(dir);
  std::string path = (dir / "bad.check.tsv").string();
  CheckRow a;
  a.cls = "x";
  a.value = 1;
  a.reference = 1;
  a.tolerance = 0;
  notch::report::writeFileAtomic(path, checkRowsText("c", "k", "plain", {a}));
  try {
    readCheckRows(path);
    FAIL() << "a zero tolerance was accepted";
  } catch (const std::runtime_error &e) {
    EXPECT_NE(std::string(e.what()).find("CHECK-1 " + path + " line 2"), std::string::npos)
        << e.what();
  }
}
