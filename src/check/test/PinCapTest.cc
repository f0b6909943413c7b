// The pin capacitance check without a simulator: the match of a moment on
// the swept references, the rows built from a written Liberty file read back
// (tests/cases/pincap/written.lib), the findings against shipped, and
// `capacitance` written as the mean of rise and fall.
#include "check/PinCap.hh"

#include "liberty/LibertyWriter.hh"
#include "qa/Findings.hh"
#include "report/test/Thrown.hh"

#include <cmath>
#include <functional>
#include <gtest/gtest.h>
#include <sstream>

using namespace notch;
using namespace notch::check;

namespace {
const std::string kWritten = std::string(NOTCH_SOURCE_DIR) + "/tests/cases/pincap/written.lib";
const double kNaN = std::nan("");

// Synthetic references of a linear driver: moment = r c + offset.
std::vector<double> linearMoments(const std::vector<double> &caps, double r, double offset) {
  std::vector<double> m;
  for (double c : caps)
    m.push_back(r * c + offset);
  return m;
}
} // namespace

TEST(PinCap, SweepDoublesAroundItsCenter) {
  auto c = referenceSweep(2e-15, 7);
  ASSERT_EQ(c.size(), 7u);
  EXPECT_DOUBLE_EQ(c[3], 2e-15);
  EXPECT_DOUBLE_EQ(c[0], 0.25e-15);
  EXPECT_DOUBLE_EQ(c[6], 16e-15);
  for (size_t k = 0; k + 1 < c.size(); ++k)
    EXPECT_DOUBLE_EQ(c[k + 1] / c[k], 2.0);
}

// Through a linear driver the moment is linear in the charge: the match is
// exact anywhere inside the sweep, at its ends too.
TEST(PinCap, MatchRecoversALinearLoad) {
  auto caps = referenceSweep(1.8e-15, 7);
  auto m = linearMoments(caps, 9.3e3, 1.5e-11);
  for (double c : {1.8e-15 / 8, 1.33e-15, 1.8e-15, 2.03e-15, 8 * 1.8e-15})
    EXPECT_NEAR(matchCapacitance(caps, m, 9.3e3 * c + 1.5e-11), c, 1e-12 * c);
}

// Between two references the match is the straight line through them (a
// curved sweep is read as a timer reads a table).
TEST(PinCap, MatchInterpolatesBetweenTheBracketingReferences) {
  std::vector<double> caps = {1, 2, 4}, m = {10, 30, 40};
  EXPECT_DOUBLE_EQ(matchCapacitance(caps, m, 20), 1.5);
  EXPECT_DOUBLE_EQ(matchCapacitance(caps, m, 35), 3.0);
  EXPECT_DOUBLE_EQ(matchCapacitance(caps, m, 30), 2.0);
}

TEST(PinCap, MatchRefusesWhatItCannotBracket) {
  std::vector<double> caps = {1, 2, 4}, m = {10, 30, 40};
  EXPECT_NE(test::thrownMessage([&] { matchCapacitance(caps, m, 9.99); }).find("PINCAP-2"),
            std::string::npos);
  EXPECT_NE(test::thrownMessage([&] { matchCapacitance(caps, m, 40.01); }).find("PINCAP-2"),
            std::string::npos);
  EXPECT_NE(test::thrownMessage([&] { matchCapacitance(caps, m, kNaN); }).find("PINCAP-2"),
            std::string::npos);
  std::vector<double> bent = {10, 30, 25};
  EXPECT_NE(test::thrownMessage([&] { matchCapacitance(caps, bent, 20); }).find("PINCAP-1"),
            std::string::npos);
  std::vector<double> nanRef = {10, kNaN, 40};
  EXPECT_NE(test::thrownMessage([&] { matchCapacitance(caps, nanRef, 20); }).find("PINCAP-1"),
            std::string::npos);
  EXPECT_NE(test::thrownMessage([&] { matchCapacitance({1}, {10}, 10); }).find("PINCAP-1"),
            std::string::npos);
}

// Each measured input toggles while the other is held, as in the charge bench.
TEST(PinCap, BenchesHoldTheOtherMeasuredInput) {
  auto lib = liberty::readLibertyFile(kWritten);
  auto b = pinCapBenches(*lib.cell("ff1"), kWritten);
  ASSERT_EQ(b.size(), 2u);
  EXPECT_EQ(b[0].pin, "CLK");
  EXPECT_EQ(b[0].held, "D");
  EXPECT_EQ(b[1].pin, "D");
  EXPECT_EQ(b[1].held, "CLK");
  std::string e = test::thrownMessage([&] { pinCapBenches(*lib.cell("ff_three"), kWritten); });
  EXPECT_NE(e.find("PINCAP-3"), std::string::npos) << e;
  EXPECT_NE(e.find(kWritten + " line "), std::string::npos) << e;
}

// Rows: the written values as read back, the references the held-state
// means, capacitance's reference the mean of rise and fall, 5 % tolerance.
TEST(PinCap, RowsReadTheWrittenFile) {
  auto lib = liberty::readLibertyFile(kWritten);
  PinCapRuns runs;
  runs["CLK"] = {{"D", true, 0.0013300, 0.0013310}, {"D", false, 0.0013320, 0.0013310}};
  runs["D"] = {{"CLK", true, 0.0010900, 0.0010900}, {"CLK", false, kNaN, 0.0010900}};
  CheckResult r = pinCapRows(*lib.cell("ff1"), kWritten, runs, "pf");
  EXPECT_TRUE(r.errors.empty());
  ASSERT_EQ(r.rows.size(), 6u);
  const CheckRow &rise = r.rows[0], &fall = r.rows[1], &mean = r.rows[2];
  EXPECT_EQ(rise.cls, "pin_cap");
  EXPECT_EQ(rise.pin, "CLK");
  EXPECT_EQ(rise.table, "rise_capacitance");
  EXPECT_EQ(fall.table, "fall_capacitance");
  EXPECT_EQ(mean.table, "capacitance");
  EXPECT_EQ(rise.unit, "pf");
  EXPECT_DOUBLE_EQ(rise.value, 0.0013273546);
  EXPECT_DOUBLE_EQ(fall.value, 0.0013213649);
  EXPECT_DOUBLE_EQ(mean.value, 0.0013243598);
  EXPECT_DOUBLE_EQ(rise.reference, 0.0013310);
  EXPECT_DOUBLE_EQ(fall.reference, 0.0013310);
  EXPECT_DOUBLE_EQ(mean.reference, 0.0013310);
  EXPECT_DOUBLE_EQ(rise.tolerance, 0.05 * 0.0013310);
  EXPECT_NEAR(fall.ratio(), (0.0013310 - 0.0013213649) / (0.05 * 0.0013310), 1e-9);
  // A failed state leaves the reference NaN: the row stays and fails its gate.
  EXPECT_EQ(r.rows[3].pin, "D");
  EXPECT_TRUE(std::isnan(r.rows[3].reference));
  EXPECT_TRUE(std::isnan(r.rows[3].ratio()));
  EXPECT_DOUBLE_EQ(r.rows[4].reference, 0.0010900);
  EXPECT_TRUE(std::isnan(r.rows[5].reference));
}

// A written value that is missing is an error naming the file and the pin's
// line, and its row stays (value NaN).
TEST(PinCap, MissingWrittenValueIsAnError) {
  auto lib = liberty::readLibertyFile(kWritten);
  PinCapRuns runs;
  runs["D"] = {{"CLK", true, 0.00109, 0.00109}, {"CLK", false, 0.00109, 0.00109}};
  CheckResult r = pinCapRows(*lib.cell("ff_nofall"), kWritten, runs, "pf");
  ASSERT_EQ(r.errors.size(), 1u);
  EXPECT_NE(r.errors[0].find("PINCAP-4 " + kWritten + " line "), std::string::npos);
  EXPECT_NE(r.errors[0].find("fall_capacitance"), std::string::npos);
  ASSERT_EQ(r.rows.size(), 3u);
  EXPECT_TRUE(std::isnan(r.rows[1].value));
  EXPECT_FALSE(std::isnan(r.rows[0].value));
}

// A doubled capacitance lands 20 tolerances off; one 4.9 % off stays inside.
TEST(PinCap, DoubledValueIsFarOutside) {
  auto lib = liberty::readLibertyFile(kWritten);
  PinCapRuns runs;
  double c = 0.0013273546;
  runs["CLK"] = {{"D", true, c / 2, c / 2}, {"D", false, c / 2, c / 2}};
  auto r = pinCapRows(*lib.cell("ff1"), kWritten, runs, "pf");
  EXPECT_NEAR(r.rows[0].ratio(), 20.0, 1e-9);
  runs["CLK"] = {{"D", true, c / 1.049, c}, {"D", false, c / 1.049, c}};
  r = pinCapRows(*lib.cell("ff1"), kWritten, runs, "pf");
  EXPECT_NEAR(r.rows[0].ratio(), 0.98, 1e-9);
}

// Findings: all three attributes against shipped, in no error class (the
// timing and power medians are unchanged).
TEST(PinCap, FindingsCompareAllThreeWithShipped) {
  auto shipped = liberty::readLibertyFile(kWritten);
  std::map<std::string, chr::PinCap> caps;
  caps["CLK"] = {0.0010, 0.0014};
  std::vector<qa::Finding> f;
  qa::Finding proto;
  proto.cell = "ff1";
  addPinCapFindings(f, proto, caps, shipped, *shipped.cell("ff1"), 0.25);
  ASSERT_EQ(f.size(), 3u);
  EXPECT_EQ(f[0].table, "rise_capacitance");
  EXPECT_DOUBLE_EQ(f[0].measured, 0.0010);
  EXPECT_DOUBLE_EQ(f[0].shipped, 0.0013273546);
  EXPECT_EQ(f[0].action, "ok");
  EXPECT_EQ(f[1].table, "fall_capacitance");
  EXPECT_DOUBLE_EQ(f[1].measured, 0.0014);
  EXPECT_EQ(f[2].table, "capacitance");
  EXPECT_DOUBLE_EQ(f[2].measured, 0.0012);
  EXPECT_DOUBLE_EQ(f[2].shipped, 0.0013243598);
  EXPECT_EQ(f[2].unit, "pF"); // capacitive_load_unit(1, "pf")
  caps["CLK"] = {0.0009, 0.0009};
  f.clear();
  addPinCapFindings(f, proto, caps, shipped, *shipped.cell("ff1"), 0.25);
  EXPECT_EQ(f[0].action.rfind("review: smaller than shipped by 32.", 0), 0u) << f[0].action;
  for (auto &x : f)
    EXPECT_EQ(qa::errorClass(x.table), "");
}

// `capacitance` is written as the mean of rise and fall, as the kit writes it.
TEST(PinCap, CapacitanceIsWrittenAsTheMean) {
  auto shipped = liberty::readLibertyFile(kWritten);
  chr::CellModel m;
  m.cell = "ff1";
  m.power.pinCaps["CLK"] = {0.0010, 0.0020};
  auto lib = chr::buildLibrary(shipped, "t", {&m});
  std::ostringstream o;
  liberty::writeLiberty(o, *lib);
  auto back = liberty::parseLibertyString(o.str(), "built.lib");
  auto clk = back->find("cell", "ff1")->find("pin", "CLK");
  ASSERT_TRUE(clk);
  EXPECT_DOUBLE_EQ(clk->attr("capacitance")->values[0].number(), 0.0015);
  EXPECT_DOUBLE_EQ(clk->attr("rise_capacitance")->values[0].number(), 0.0010);
  EXPECT_DOUBLE_EQ(clk->attr("fall_capacitance")->values[0].number(), 0.0020);
}
