// Findings compare tables by variable, not by position: a shipped template
// that lists the load before the transition compares as the usual order
// (tests/cases/liberty/{normal,transposed}_template.lib hold the same data).
#include "char/Nldm.hh"
#include "liberty/TableLookup.hh"
#include "qa/Findings.hh"

#include <gtest/gtest.h>

using namespace notch;

namespace {
liberty::LibertyTable cellRise(const std::string &name) {
  static std::map<std::string, liberty::LibertyLibrary> libs;
  std::string path = std::string(NOTCH_SOURCE_DIR) + "/tests/cases/liberty/" + name;
  if (!libs.count(path))
    libs.emplace(path, liberty::readLibertyFile(path));
  return libs.at(path).cell("ff1")->pin("Q")->timing.at(0).tables.at("cell_rise");
}
} // namespace

// The normal table as measured against the transposed one as shipped: every
// point agrees; against the transposed one read by position, most do not.
TEST(FindingsAxes, TransposedShippedTableComparesByVariable) {
  auto measured = cellRise("normal_template.lib");
  auto shipped = cellRise("transposed_template.lib");
  ASSERT_NE(measured.variables, shipped.variables);
  qa::Finding proto;
  auto rows = qa::compareTables(proto, measured, &shipped, {0.25, 0});
  ASSERT_EQ(rows.size(), 9u);
  for (auto &r : rows) {
    ASSERT_TRUE(r.hasShipped) << r.point << " " << r.action;
    EXPECT_NEAR(r.relError(), 0, 1e-12) << r.point;
  }
  auto positional = shipped;
  positional.variables.clear(); // read as if index_1 were the transition
  auto wrong = qa::compareTables(proto, measured, &positional, {0.25, 0});
  size_t differ = 0;
  for (auto &r : wrong)
    differ += !r.hasShipped || std::abs(r.relError()) > 1e-12;
  EXPECT_GT(differ, 0u);
}

// NOTCH holds a shipped grid transition-first whatever the template's order,
// and the held-out plan counts the same midpoints either way.
TEST(FindingsAxes, ShippedGridInNotchOrder) {
  auto a = liberty::inOrder(cellRise("transposed_template.lib"), chr::kDelayAxes);
  auto b = liberty::inOrder(cellRise("normal_template.lib"), chr::kDelayAxes);
  EXPECT_EQ(a.variables, chr::kDelayAxes);
  EXPECT_EQ(a.indices, b.indices);
  EXPECT_EQ(a.values, b.values);
}
