// The internal_power check on a hand-built cell: the held state read from
// `when`, the midpoints, the plan of runs, and rows that catch a swapped
// `when` and swapped rise/fall while a clean table passes; the tolerance
// max(5 %, 1 fJ) just past and just inside.
#include "check/PowerCheck.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using namespace notch;
using namespace notch::check;

namespace {

const std::vector<double> kSlews = {0.01, 0.04, 0.16};
const double kFloor = 0.001; // 1 fJ in pJ

liberty::LibertyTable table(const std::vector<double> &v) {
  liberty::LibertyTable t;
  t.indices = {kSlews};
  t.values = v;
  return t;
}

liberty::InternalPower group(const std::string &when, const std::vector<double> &rise,
                             const std::vector<double> &fall, int line) {
  liberty::InternalPower ip;
  ip.when = when;
  ip.related_pg_pin = "VPWR";
  ip.tables["rise_power"] = table(rise);
  ip.tables["fall_power"] = table(fall);
  ip.line = line;
  return ip;
}

// Energies linear in slew, so the table interpolates the runs exactly:
// e(s) = a + b s. CLK: D makes 0.5 fJ of difference (under the floor);
// D: CLK high costs far less than CLK low.
struct Linear {
  double a, b;
  double at(double s) const { return a + b * s; }
  std::vector<double> grid() const {
    std::vector<double> v;
    for (double s : kSlews)
      v.push_back(at(s));
    return v;
  }
};
const Linear clkRiseHi{0.0060, 0.002}, clkRiseLo{0.0065, 0.002};
const Linear clkFallHi{0.0110, 0.003}, clkFallLo{0.0105, 0.003};
const Linear dRiseHi{-0.0008, 0.001}, dRiseLo{0.0070, 0.002};
const Linear dFallHi{0.0030, 0.001}, dFallLo{0.0105, 0.002};

liberty::LibertyCell cell() {
  liberty::LibertyCell c;
  c.name = "nokit_dff";
  liberty::LibertyPin clk, d, q;
  clk.name = "CLK";
  clk.direction = "input";
  clk.internal_power = {group("D", clkRiseHi.grid(), clkFallHi.grid(), 10),
                        group("!D", clkRiseLo.grid(), clkFallLo.grid(), 20)};
  d.name = "D";
  d.direction = "input";
  d.internal_power = {group("CLK", dRiseHi.grid(), dFallHi.grid(), 30),
                      group("!CLK", dRiseLo.grid(), dFallLo.grid(), 40)};
  q.name = "Q";
  q.direction = "output";
  c.pins = {clk, d, q};
  return c;
}

DirectRuns runs() {
  DirectRuns r;
  for (double s : geometricMidpoints(kSlews)) {
    r[{"CLK", "D", true, s}] = {clkRiseHi.at(s), clkFallHi.at(s)};
    r[{"CLK", "D", false, s}] = {clkRiseLo.at(s), clkFallLo.at(s)};
    r[{"D", "CLK", true, s}] = {dRiseHi.at(s), dFallHi.at(s)};
    r[{"D", "CLK", false, s}] = {dRiseLo.at(s), dFallLo.at(s)};
  }
  return r;
}

double worst(const CheckResult &res, const std::string &cls, qa::Aggregate a) {
  std::vector<qa::Deviation> d;
  for (auto &r : res.rows)
    if (r.cls == cls)
      d.push_back(r.deviation());
  return qa::aggregate(d, a);
}

CheckResult rowsOf(const liberty::LibertyCell &c, const DirectRuns &r) {
  return internalPowerRows(c, "nokit.lib", r, kFloor, "pJ", qa::Finding{});
}

} // namespace

TEST(PowerCheck, HeldStateFromOnePinLiteral) {
  auto c = cell();
  auto h = heldState("D", "CLK", c, "f line 1");
  EXPECT_EQ(h.pin, "D");
  EXPECT_TRUE(h.high);
  EXPECT_FALSE(heldState("!D", "CLK", c, "f line 1").high);
  EXPECT_FALSE(heldState("D'", "CLK", c, "f line 1").high);
  EXPECT_FALSE(heldState(" ( !CLK ) ", "D", c, "f line 1").high);
  for (const char *bad : {"D&CLK", "", "!", "CLK", "Q", "RESET_B"})
    try {
      heldState(bad, "CLK", c, "nokit.lib line 7");
      FAIL() << "accepted when \"" << bad << "\" on CLK";
    } catch (const std::runtime_error &e) {
      EXPECT_NE(std::string(e.what()).find("PWRCHK-1 nokit.lib line 7"), std::string::npos)
          << e.what();
    }
}

TEST(PowerCheck, GeometricMidpoints) {
  auto m = geometricMidpoints({1, 4, 16});
  ASSERT_EQ(m.size(), 2u);
  EXPECT_DOUBLE_EQ(m[0], 2);
  EXPECT_DOUBLE_EQ(m[1], 8);
  EXPECT_THROW(geometricMidpoints({0, 1}), std::runtime_error);
  EXPECT_THROW(geometricMidpoints({2, 1}), std::runtime_error);
}

TEST(PowerCheck, PlanRunsBothLevelsAtEveryMidpointOnce) {
  auto plan = plannedRuns(cell(), "nokit.lib", "VPWR");
  ASSERT_EQ(plan.size(), 2u);
  auto &clk = plan.at({"CLK", "D"});
  // 2 midpoints x 2 levels, though two groups and two tables ask for them.
  ASSERT_EQ(clk.size(), 4u);
  EXPECT_TRUE(clk[0].first && clk[1].first && !clk[2].first && !clk[3].first);
  EXPECT_DOUBLE_EQ(clk[0].second, 0.02);
  EXPECT_DOUBLE_EQ(clk[1].second, 0.08);
}

TEST(PowerCheck, PlanRefusesWhatTheBenchCannotRun) {
  auto c = cell();
  c.pins[0].internal_power[1].related_pg_pin = "VPB";
  try {
    plannedRuns(c, "nokit.lib", "VPWR");
    FAIL() << "related_pg_pin VPB accepted";
  } catch (const std::runtime_error &e) {
    EXPECT_NE(std::string(e.what()).find("PWRCHK-3 nokit.lib line 20"), std::string::npos)
        << e.what();
  }
  c = cell();
  c.pins[1].internal_power[0].tables["rise_power"].indices.push_back({1, 2});
  EXPECT_THROW(plannedRuns(c, "nokit.lib", "VPWR"), std::runtime_error);
}

TEST(PowerCheck, CleanTablesPassAndEachStateDiffers) {
  auto res = rowsOf(cell(), runs());
  // 4 groups x 2 tables x 2 midpoints, a row in the own and one in the
  // complementary state each.
  EXPECT_EQ(res.rows.size(), 32u);
  EXPECT_LT(worst(res, "internal_power.CLK", qa::Aggregate::max), 1e-9);
  EXPECT_LT(worst(res, "internal_power.D", qa::Aggregate::max), 1e-9);
  EXPECT_GT(worst(res, "when_complement.D", qa::Aggregate::min), 1);
  // CLK's two states differ by 0.5 fJ: every CLK point gets a finding.
  EXPECT_LE(worst(res, "when_complement.CLK", qa::Aggregate::max), 1);
  ASSERT_EQ(res.findings.size(), 8u);
  EXPECT_EQ(res.findings[0].pin, "CLK");
  EXPECT_NE(res.findings[0].action.find("makes no difference"), std::string::npos);
}

TEST(PowerCheck, SwappedWhenIsCaughtOnItsPin) {
  auto c = cell();
  std::swap(c.pins[1].internal_power[0].when, c.pins[1].internal_power[1].when);
  auto res = rowsOf(c, runs());
  EXPECT_GT(worst(res, "internal_power.D", qa::Aggregate::max), 1);
  EXPECT_LT(worst(res, "internal_power.CLK", qa::Aggregate::max), 1e-9);
}

TEST(PowerCheck, SwappedRiseAndFallIsCaughtOnItsPin) {
  auto c = cell();
  for (auto &ip : c.pins[0].internal_power)
    std::swap(ip.tables.at("rise_power").values, ip.tables.at("fall_power").values);
  auto res = rowsOf(c, runs());
  EXPECT_GT(worst(res, "internal_power.CLK", qa::Aggregate::max), 1);
  EXPECT_LT(worst(res, "internal_power.D", qa::Aggregate::max), 1e-9);
}

TEST(PowerCheck, ToleranceIsFivePercentOrOneFemtojoule) {
  // A run of 40 fJ: 5 % (2 fJ) rules; of 4 fJ: the 1 fJ floor rules.
  for (double e : {0.040, 0.004}) {
    double tol = std::max(0.05 * e, kFloor);
    for (double k : {1.01, 0.99}) {
      auto c = cell();
      for (auto &v : c.pins[0].internal_power[0].tables.at("rise_power").values)
        v = e + k * tol; // flat table: the lookup is e + k tol everywhere
      DirectRuns r = runs();
      for (double s : geometricMidpoints(kSlews))
        r[{"CLK", "D", true, s}].rise = e;
      double w = worst(rowsOf(c, r), "internal_power.CLK", qa::Aggregate::max);
      EXPECT_NEAR(w, k, 1e-6) << e;
      EXPECT_EQ(w > 1, k > 1) << e;
    }
  }
}

TEST(PowerCheck, FailedRunKeepsItsRowAsNaN) {
  DirectRuns r = runs();
  r.erase({"D", "CLK", false, 0.02});
  auto res = rowsOf(cell(), r);
  EXPECT_EQ(res.rows.size(), 32u);
  EXPECT_TRUE(std::isnan(worst(res, "internal_power.D", qa::Aggregate::max)));
  EXPECT_TRUE(std::isnan(worst(res, "when_complement.D", qa::Aggregate::min)));
}
