#include "deck/DeckTemplate.hh"
#include "spice/Runner.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

namespace fs = std::filesystem;
using namespace notch;

namespace {

std::string cases() { return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/deck/"; }

std::string scratch(const std::string &name) {
  std::string d = fs::temp_directory_path().string() + "/notch_runner_test_" +
                  std::to_string(::getpid()) + "/" + name;
  fs::remove_all(d);
  fs::create_directories(d);
  return d;
}

spice::RunnerOptions options(const std::string &dir, int jobs) {
  spice::RunnerOptions o;
  o.workDir = dir + "/work";
  o.cacheDir = dir + "/cache";
  o.spinit = dir + "/spinit";
  std::ofstream(o.spinit) << "* empty\n";
  o.jobs = jobs;
  return o;
}

std::vector<spice::Point> rcPoints() {
  std::vector<spice::Point> pts;
  for (double r : {1e3, 2e3, 3.3e3}) {
    spice::Point p;
    p.params = {{"r", r}, {"c", 1e-12}};
    p.subst = {{"TSTEP", "10p"}};
    pts.push_back(p);
  }
  return pts;
}

} // namespace

TEST(DeckTemplate, ReadsSectionsParamsAndMeasures) {
  auto t = deck::loadTemplate(cases() + "rc_step.sp");
  EXPECT_EQ(t.params, (std::vector<std::string>{"r", "c"}));
  EXPECT_EQ(t.measureNames, (std::vector<std::string>{"t50", "vend", "never"}));
  EXPECT_EQ(t.required(), (std::vector<std::string>{"t50", "vend"}));
}

TEST(DeckTemplate, ErrorsNameFileAndLine) {
  try {
    deck::loadTemplate(cases() + "bad_measure.sp");
    FAIL();
  } catch (const deck::DeckError &e) {
    EXPECT_NE(std::string(e.what()).find("bad_measure.sp line 8"), std::string::npos) << e.what();
  }
  try {
    deck::fillTemplate(deck::loadTemplate(cases() + "unfilled.sp"), {});
    FAIL();
  } catch (const deck::DeckError &e) {
    EXPECT_NE(std::string(e.what()).find("unfilled.sp line 4"), std::string::npos) << e.what();
  }
}

// The batched run (one process, alterparam + reset) must give what each
// point's own single deck gives when run alone, and that point's cache key
// must not depend on its batch: a runner sharing the cache finds it.
TEST(Runner, BatchedEqualsAlone) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  auto pts = rcPoints();
  std::string d = scratch("batch");
  spice::Runner batch(options(d, 1));
  auto rb = batch.run(t, pts);
  ASSERT_EQ(batch.stats().processes, 1);
  for (size_t i = 0; i < pts.size(); ++i) {
    std::string a = scratch("alone" + std::to_string(i));
    spice::Runner alone(options(a, 1));
    auto ra = alone.run(t, {pts[i]});
    ASSERT_EQ(alone.stats().processes, 1);
    ASSERT_TRUE(rb[i].ok) << rb[i].error;
    ASSERT_TRUE(ra[0].ok) << ra[0].error;
    EXPECT_DOUBLE_EQ(rb[i].values.at("t50"), ra[0].values.at("t50"));
    // RC: t50 = ln 2 * R * C (+ half the 10 ps ramp)
    EXPECT_NEAR(rb[i].values.at("t50"), std::log(2.0) * pts[i].params[0].second * 1e-12 + 5e-12,
                0.01 * rb[i].values.at("t50"));
    EXPECT_FALSE(rb[i].values.count("never"));
    spice::Runner again(options(d, 1));
    auto rc = again.run(t, {pts[i]});
    EXPECT_EQ(again.stats().processes, 0);
    EXPECT_EQ(again.stats().pointsCached, 1);
    EXPECT_DOUBLE_EQ(rc[0].values.at("t50"), rb[i].values.at("t50"));
  }
}

// An Error: line ngspice prints in a point fails that point, whatever the
// measures say (ngspice itself exits 0).
TEST(Runner, ErrorLineFailsThePoint) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "error_line.sp"), {{"VDD", "1.8"}});
  spice::Runner r(options(scratch("errline"), 1));
  auto res = r.run(t, {rcPoints()[0]});
  EXPECT_FALSE(res[0].ok);
  EXPECT_NE(res[0].error.find("SPICE-6"), std::string::npos) << res[0].error;
  EXPECT_NE(res[0].error.find("nosuchnode"), std::string::npos) << res[0].error;
  EXPECT_TRUE(res[0].values.empty());
}

// alterparam with a name the deck lacks would run the default: refused
// before ngspice starts, naming the parameter and the deck.
TEST(Runner, UndefinedParameterFailsThePoint) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  auto p = rcPoints()[0];
  p.params.push_back({"nosuch", 1.0});
  spice::Runner r(options(scratch("param"), 1));
  auto res = r.run(t, {p, rcPoints()[1]});
  EXPECT_FALSE(res[0].ok);
  EXPECT_NE(res[0].error.find("SPICE-8"), std::string::npos);
  EXPECT_NE(res[0].error.find("nosuch"), std::string::npos);
  EXPECT_NE(res[0].error.find("rc_step.sp"), std::string::npos);
  EXPECT_TRUE(res[1].ok) << res[1].error;
}

TEST(Runner, CacheResumesWithoutRunning) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  std::string d = scratch("cache");
  auto pts = rcPoints();
  spice::Runner first(options(d, 2));
  auto r1 = first.run(t, pts);
  spice::Runner second(options(d, 2));
  auto r2 = second.run(t, pts);
  EXPECT_EQ(second.stats().processes, 0);
  EXPECT_EQ(second.stats().pointsCached, 3);
  for (size_t i = 0; i < pts.size(); ++i)
    EXPECT_DOUBLE_EQ(r1[i].values.at("t50"), r2[i].values.at("t50"));
}

TEST(Runner, FailedMeasureIsAnErrorNotAValue) {
  // The required measure `vend` asks for a time after the analysis ends.
  auto raw = deck::loadTemplate(cases() + "rc_step.sp");
  auto t = deck::fillTemplate(raw, {{"VDD", "1.8"}});
  for (auto &m : t.measures)
    if (m.find("vend") != std::string::npos)
      m = "meas tran vend find v(out) at=50n";
  std::string d = scratch("fail");
  spice::Runner r(options(d, 1));
  auto res = r.run(t, {rcPoints()[0]});
  EXPECT_FALSE(res[0].ok);
  EXPECT_FALSE(res[0].values.count("vend"));
  EXPECT_NE(res[0].error.find("vend"), std::string::npos) << res[0].error;
}

TEST(Runner, ParseBatchLogNeedsDoneMarker) {
  std::string log = "NOTCH_POINT 0\nt50 = 1e-9 targ=1\nNOTCH_DONE 0\nNOTCH_POINT 1\nt50 = 2e-9\n";
  auto r = spice::parseBatchLog(log, "x.log", {{"t50"}, {"t50"}, {}, 2}, nullptr);
  EXPECT_TRUE(r[0].ok);
  EXPECT_DOUBLE_EQ(r[0].values.at("t50"), 1e-9);
  EXPECT_FALSE(r[1].ok);
  EXPECT_NE(r[1].error.find("SPICE-2"), std::string::npos);
}

namespace {
std::vector<spice::PointResult> parse3(const std::string &log) {
  return spice::parseBatchLog(log, "x.log", {{"a", "opt"}, {"a"}, {4e-9, 4e-9, 4e-9}, 3},
                              nullptr);
}
std::string point(int i, const std::string &body) {
  return "NOTCH_POINT " + std::to_string(i) + "\n" + body + "a = 1\nNOTCH_DONE " +
         std::to_string(i) + "\n";
}
} // namespace

// Who owns an error line: the point it stands in, the point it follows, or
// every point when it comes before the first.
TEST(Runner, ErrorLinesBelongToTheirPoint) {
  auto r = parse3(point(0, "") + point(1, "Error: no such vector x\n") + point(2, ""));
  EXPECT_TRUE(r[0].ok);
  EXPECT_FALSE(r[1].ok);
  EXPECT_NE(r[1].error.find("SPICE-6"), std::string::npos);
  EXPECT_NE(r[1].error.find("log line 5"), std::string::npos) << r[1].error;
  EXPECT_TRUE(r[2].ok);
  r = parse3(point(0, "") + point(1, "") + "Error: incomplete or empty netlist\n" + point(2, ""));
  EXPECT_TRUE(r[0].ok);
  EXPECT_FALSE(r[1].ok);
  EXPECT_TRUE(r[2].ok);
  r = parse3("Error: unknown subckt\n" + point(0, "") + point(1, "") + point(2, ""));
  for (auto &x : r)
    EXPECT_NE(x.error.find("SPICE-7"), std::string::npos);
}

// A failed optional measure is an outcome; a failed required one an error.
TEST(Runner, FailedMeasuresAreOutcomesOrErrors) {
  auto r = parse3(point(0, "Error: measure  opt  trig(TARG) : out of interval\n") +
                  "NOTCH_POINT 1\nError: measure  a  find(AT) : out of interval\nNOTCH_DONE 1\n" +
                  point(2, ""));
  EXPECT_TRUE(r[0].ok) << r[0].error;
  EXPECT_FALSE(r[0].values.count("opt"));
  EXPECT_FALSE(r[1].ok);
  EXPECT_NE(r[1].error.find("SPICE-3"), std::string::npos) << r[1].error;
}

// A transient that gives up on its last step at the stop time is whole; one
// that gives up earlier is an error, and so is its "aborted" line.
TEST(Runner, TimestepTooSmallOnlyAtTheStopTimeIsWhole) {
  const std::string atStop =
      "doAnalyses: TRAN:  Timestep too small; time = 4e-09, timestep = 1.25e-24: trouble\n"
      "tran simulation(s) aborted\n";
  const std::string early =
      "doAnalyses: TRAN:  Timestep too small; time = 3.9e-09, timestep = 1.25e-24: trouble\n"
      "tran simulation(s) aborted\n";
  auto r = parse3(point(0, atStop) + point(1, early) + point(2, "tran simulation(s) aborted\n"));
  EXPECT_TRUE(r[0].ok) << r[0].error;
  EXPECT_FALSE(r[1].ok);
  EXPECT_NE(r[1].error.find("3.9e-09"), std::string::npos) << r[1].error;
  EXPECT_FALSE(r[2].ok);
}
