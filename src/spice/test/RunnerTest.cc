#include "deck/DeckTemplate.hh"
#include "spice/Runner.hh"

#include "deck/Hash.hh"
#include "spice/Pool.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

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
  EXPECT_EQ(t.params, (std::vector<std::string>{"r", "c", "tedge", "vhalf", "tend"}));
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
  try {
    deck::loadTemplate(cases() + "meas_point_text.sp");
    FAIL();
  } catch (const deck::DeckError &e) {
    EXPECT_NE(std::string(e.what()).find("DECK-10 " + cases() + "meas_point_text.sp line 8"),
              std::string::npos)
        << e.what();
  }
}

// Each .meas card gets an echo card that prints it at full precision, in
// the analysis it belongs to.
TEST(DeckTemplate, EchoCardsFollowTheCards) {
  auto t = deck::loadTemplate(cases() + "rc_step.sp");
  EXPECT_EQ(deck::echoCards(t), ".meas tran t50_full param='t50'\n"
                                ".meas tran vend_full param='vend'\n"
                                ".meas tran never_full param='never'\n");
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
  auto at = t.netlist.find("tend=19n");
  ASSERT_NE(at, std::string::npos);
  t.netlist.replace(at, 8, "tend=50n");
  std::string d = scratch("fail");
  spice::Runner r(options(d, 1));
  auto res = r.run(t, {rcPoints()[0]});
  EXPECT_FALSE(res[0].ok);
  EXPECT_FALSE(res[0].values.count("vend"));
  EXPECT_NE(res[0].error.find("vend"), std::string::npos) << res[0].error;
}

TEST(Runner, ParseBatchLogNeedsDoneMarker) {
  std::string log = "NOTCH_POINT 0\nt50 = 1e-9 targ=1\nNOTCH_DONE 0\nNOTCH_POINT 1\nt50 = 2e-9\n";
  auto r = spice::parseBatchLog(log, "x.log", {{"t50"}, {"t50"}, 2}, nullptr);
  EXPECT_TRUE(r[0].ok);
  EXPECT_DOUBLE_EQ(r[0].values.at("t50"), 1e-9);
  EXPECT_FALSE(r[1].ok);
  EXPECT_NE(r[1].error.find("SPICE-2"), std::string::npos);
}

namespace {
std::vector<spice::PointResult> parse3(const std::string &log) {
  return spice::parseBatchLog(log, "x.log", {{"a", "opt"}, {"a"}, 3},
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

// A transient that gives up is an error; one that gave up and ran again
// (NOTCH_RETRY) is judged by the second run, and a retry clears no other
// error.
TEST(Runner, TimestepTooSmallIsRetried) {
  const std::string givesUp =
      "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-24: trouble\n"
      "tran simulation(s) aborted\n";
  const std::string other = "Error: no such vector x\n";
  auto r = parse3(point(0, givesUp + "NOTCH_RETRY\n") + point(1, givesUp) +
                  point(2, other + givesUp + "NOTCH_RETRY\n"));
  EXPECT_TRUE(r[0].ok) << r[0].error;
  EXPECT_FALSE(r[1].ok);
  EXPECT_NE(r[1].error.find("2.1e-09"), std::string::npos) << r[1].error;
  EXPECT_FALSE(r[2].ok);
  EXPECT_NE(r[2].error.find("no such vector"), std::string::npos) << r[2].error;
  // A retry that gives up again fails.
  r = parse3(point(0, givesUp + "NOTCH_RETRY\n" + givesUp) + point(1, "") + point(2, ""));
  EXPECT_FALSE(r[0].ok);
}

TEST(Runner, RetryShiftsTheStepGrid) {
  EXPECT_EQ(spice::retryText("tran 1e-12 4e-09 0 3e-12"),
            "if $sim_status = 1\necho NOTCH_RETRY\n"
            "tran 1e-12 4.0010000000000006e-09 0 2.9531250000000003e-12\nend\n");
  EXPECT_EQ(spice::retryText("tran 1p 2e-08"),
            "if $sim_status = 1\necho NOTCH_RETRY\ntran 1p 2.000002e-08\nend\n");
  EXPECT_EQ(spice::retryText("tran 1p 20n"), ""); // not a number NOTCH wrote
  EXPECT_EQ(spice::retryText("dc vf0 0 1.8 1m"), "");
  EXPECT_EQ(spice::retryText("ac lin 1 1e6 1e6"), "");
}

// ---- session mode: persistent ngspice per worker and netlist (Pool) ----

namespace {

struct SessionRig {
  std::string dir;
  std::shared_ptr<spice::Pool> pool;
  SessionRig(const std::string &name, int workers) : dir(scratch(name)) {
    spice::PoolOptions po;
    po.workDir = dir + "/sessions";
    po.session.spinit = dir + "/spinit";
    std::ofstream(po.session.spinit) << "* empty\n";
    po.workers = workers;
    pool = std::make_shared<spice::Pool>(po);
  }
  spice::RunnerOptions options() const {
    auto o = ::options(dir, pool->workers());
    o.pool = pool;
    o.label = "test";
    return o;
  }
};

std::string readText(const std::string &path) {
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// Runs the points in a session runner of `rig`; every point must succeed.
std::vector<spice::PointResult> runOk(const SessionRig &rig, const deck::DeckTemplate &t,
                                      const std::vector<spice::Point> &pts, int &processes) {
  spice::Runner r(rig.options());
  auto res = r.run(t, pts);
  for (auto &x : res)
    EXPECT_TRUE(x.ok) << x.error;
  processes = r.stats().processes;
  return res;
}

// A deck file run alone in `ngspice -b`, as a person would run it, with the
// environment the runner gives every ngspice; its log parsed as one point.
spice::PointResult runAlone(const std::string &deckFile, const deck::DeckTemplate &t) {
  std::string dir = fs::path(deckFile).parent_path().string();
  std::string log = deckFile + ".alone.log";
  std::string cmd = "cd '" + dir + "' && NGSPICE_MEAS_PRECISION=16 OMP_NUM_THREADS=1 ngspice -b -o '" +
                    log + "' '" + deckFile + "' >/dev/null 2>&1";
  EXPECT_EQ(std::system(cmd.c_str()), 0) << cmd;
  return spice::parseBatchLog(readText(log), log, {t.measureNames, t.required(), 1},
                              nullptr)[0];
}

// Every value of `a` equals `b`'s within `rel` (relative).
bool sameMeasures(const spice::PointResult &a, const spice::PointResult &b, double rel) {
  if (a.values.size() != b.values.size() || a.values.empty())
    return false;
  for (auto &[k, v] : a.values) {
    auto f = b.values.find(k);
    if (f == b.values.end() || std::abs(f->second - v) > rel * std::abs(v))
      return false;
  }
  return true;
}

} // namespace

// A point run in a session gives what its own deck file (written to the
// cache as <hash>.sp) gives run alone in `ngspice -b`, within 1e-9 relative;
// the same deck with one parameter moved by one part in a million does not.
TEST(Runner, SessionEqualsAlone) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  auto pts = rcPoints();
  SessionRig rig("session_alone", 2);
  spice::Runner r(rig.options());
  auto res = r.run(t, pts);
  for (size_t i = 0; i < pts.size(); ++i) {
    ASSERT_TRUE(res[i].ok) << res[i].error;
    std::string file = rig.dir + "/cache/" + res[i].hash + ".sp";
    ASSERT_TRUE(fs::exists(file)) << file;
    auto alone = runAlone(file, t);
    ASSERT_TRUE(alone.ok) << alone.error;
    EXPECT_TRUE(sameMeasures(res[i], alone, 1e-9)) << file;
    // The bound is tight enough to see one parameter moved by 1e-6.
    std::string text = readText(file);
    std::string from = "alterparam r=" + deck::paramValue(pts[i].params[0].second);
    auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(),
                 "alterparam r=" + deck::paramValue(pts[i].params[0].second * (1 + 1e-6)));
    std::string moved = rig.dir + "/cache/moved" + std::to_string(i) + ".sp";
    std::ofstream(moved) << text;
    auto other = runAlone(moved, t);
    ASSERT_TRUE(other.ok) << other.error;
    EXPECT_FALSE(sameMeasures(res[i], other, 1e-9)) << moved;
  }
  // Three points, one netlist, two workers: at most one load per worker.
  EXPECT_LE(r.stats().processes, 2);
  EXPECT_GE(r.stats().processes, 1);
}

// Values go in and come out at full precision: the input edge moved by
// 0.1 fs moves the measured delay by 0.1 fs (7 printed digits of a 1.7 ns
// crossing could not show it).
TEST(Runner, TenthOfAFemtosecondReachesTheDeckAndTheMeasure) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  t.netlist += ".meas tran tcross when v(out)={vhalf}\n";
  t.cards.push_back({"tcross", "tran"});
  t.measureNames.push_back("tcross");
  std::vector<spice::Point> pts(2);
  for (int i = 0; i < 2; ++i) {
    pts[i].params = {{"r", 1e3}, {"c", 1e-12}, {"tedge", 1e-9 + i * 1e-16}};
    pts[i].subst = {{"TSTEP", "10p"}};
  }
  SessionRig rig("precision", 1);
  spice::Runner r(rig.options());
  auto res = r.run(t, pts);
  ASSERT_TRUE(res[0].ok && res[1].ok) << res[0].error << res[1].error;
  double moved = res[1].values.at("tcross") - res[0].values.at("tcross");
  EXPECT_NEAR(moved, 1e-16, 0.2e-16);
  // The deck carries the parameter to 17 digits.
  EXPECT_NE(readText(rig.dir + "/cache/" + res[1].hash + ".sp")
                .find("alterparam tedge=1.0000001000000001e-09"),
            std::string::npos);
}

// A point that ends its ngspice mid-run fails alone, uncached; the worker
// starts a new session and the next point runs.
TEST(Runner, DeadSessionFailsOnlyItsPoint) {
  auto t = deck::loadTemplate(cases() + "session_quit.sp");
  std::vector<spice::Point> pts(3);
  const char *an[3] = {"tran 10p 20n", "quit", "tran 10p 20n 0 20p"};
  for (int i = 0; i < 3; ++i) {
    pts[i].params = {{"r", 1e3 * (i + 1)}};
    pts[i].subst = {{"ANALYSIS", an[i]}};
  }
  SessionRig rig("dead", 1);
  spice::Runner r(rig.options());
  auto res = r.run(t, pts);
  EXPECT_TRUE(res[0].ok) << res[0].error;
  EXPECT_FALSE(res[1].ok);
  EXPECT_NE(res[1].error.find("SPICE-2"), std::string::npos) << res[1].error;
  EXPECT_TRUE(res[2].ok) << res[2].error;
  EXPECT_EQ(r.stats().processes, 2);
  EXPECT_FALSE(fs::exists(rig.dir + "/cache/" + res[1].hash + ".meas"));
  EXPECT_TRUE(fs::exists(rig.dir + "/cache/" + res[2].hash + ".meas"));
}

// Sessions live across calls: a second call on the same netlist starts no
// ngspice; two netlists on two workers start at most two each.
TEST(Runner, SessionsOutliveCalls) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  auto u = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.2"}});
  SessionRig rig("outlive", 2);
  int started = 0;
  for (int round = 0; round < 3; ++round)
    for (auto *d : {&t, &u}) {
      auto pts = rcPoints();
      for (auto &p : pts)
        p.params[1].second *= 1 + round;
      int processes = 0;
      runOk(rig, *d, pts, processes);
      started += processes;
    }
  EXPECT_LE(started, 4);
  EXPECT_EQ(rig.pool->sessionsStarted(), started);
}

// Calls from several threads at once (the steps of one cell) share the
// workers, and each gets its own points' results.
TEST(Runner, CallersSideBySideShareTheWorkers) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  auto u = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.2"}});
  SessionRig rig("side_by_side", 2);
  std::vector<spice::PointResult> rt, ru;
  std::thread a([&] { spice::Runner r(rig.options()); rt = r.run(t, rcPoints()); });
  std::thread b([&] { spice::Runner r(rig.options()); ru = r.run(u, rcPoints()); });
  a.join();
  b.join();
  ASSERT_EQ(rt.size(), 3u);
  ASSERT_EQ(ru.size(), 3u);
  for (size_t i = 0; i < 3; ++i) {
    ASSERT_TRUE(rt[i].ok && ru[i].ok) << rt[i].error << ru[i].error;
    // Same RC, other supply: the 50 % crossing delay is the same, the
    // final value scales with the supply.
    EXPECT_NEAR(rt[i].values.at("t50"), ru[i].values.at("t50"), 1e-3 * rt[i].values.at("t50"));
    EXPECT_NEAR(rt[i].values.at("vend") / ru[i].values.at("vend"), 1.5, 1e-6);
  }
  EXPECT_LE(rig.pool->sessionsStarted(), 4);
}

// A point's simulator options follow its reset in its deck, so points that
// differ in reltol share one netlist (and one session).
TEST(Runner, PointOptionsFollowTheReset) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  auto pts = rcPoints();
  pts[1].options = {{"reltol", 1e-5}};
  SessionRig rig("options", 1);
  int processes = 0;
  auto res = runOk(rig, t, pts, processes);
  EXPECT_EQ(processes, 1);
  std::string text = readText(rig.dir + "/cache/" + res[1].hash + ".sp");
  EXPECT_NE(text.find("reset\noption reltol=1.0000000000000001e-05\ntran"), std::string::npos)
      << text;
}

// A netlist gets one more session per sixteen of its points waiting: a model
// load costs what about ten points do, so four points on three idle
// workers run in one session.
TEST(Runner, LoadsFollowTheBacklog) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "rc_step.sp"), {{"VDD", "1.8"}});
  std::vector<spice::Point> pts;
  for (int i = 0; i < 4; ++i) {
    auto p = rcPoints()[0];
    p.params[0].second *= 1 + i;
    pts.push_back(p);
  }
  SessionRig rig("backlog", 3);
  int processes = 0;
  runOk(rig, t, pts, processes);
  EXPECT_EQ(processes, 1);
}

// An error line in a session fails its point, and the worker leaves that
// session for a new one: the next point runs in a second ngspice.
TEST(Runner, SessionErrorLineFailsThePointAndRestarts) {
  auto t = deck::fillTemplate(deck::loadTemplate(cases() + "error_line.sp"), {{"VDD", "1.8"}});
  SessionRig rig("session_error", 1);
  spice::Runner r(rig.options());
  auto res = r.run(t, {rcPoints()[0], rcPoints()[1]});
  for (auto &x : res) {
    EXPECT_FALSE(x.ok);
    EXPECT_NE(x.error.find("SPICE-6"), std::string::npos) << x.error;
    EXPECT_NE(x.error.find("nosuchnode"), std::string::npos) << x.error;
  }
  EXPECT_EQ(r.stats().processes, 2);
}

// The cache is keyed by content, never by a path: the same deck reading an
// included file of the same content from another folder (a second checkout)
// runs nothing; a changed file runs its points again.
TEST(Runner, CacheKeyedByContentNotPath) {
  std::string d = scratch("content_key");
  auto deckReading = [&](const std::string &folder, const std::string &r) {
    fs::create_directories(d + "/" + folder);
    std::ofstream(d + "/" + folder + "/rc.inc") << "R1 in out " << r << "\n";
    std::string text = "* RC from an included file\n.include \"" + d + "/" + folder +
                       "/rc.inc\"\n.param c=1p\nC1 out 0 {c}\n"
                       "VIN in 0 PWL(0 0 1n 0 '1n+10p' 1.8)\n"
                       "*@analysis tran 10p 20n\n"
                       ".meas tran vend find v(out) at=19n\n";
    std::ofstream(d + "/" + folder + "/deck.sp") << text;
    return deck::loadTemplate(d + "/" + folder + "/deck.sp");
  };
  spice::Point p;
  p.params = {{"c", 1e-12}};
  spice::Runner first(options(d, 1));
  auto a = first.run(deckReading("checkout_a", "1k"), {p});
  ASSERT_TRUE(a[0].ok) << a[0].error;
  EXPECT_EQ(first.stats().pointsRun, 1);
  spice::Runner second(options(d, 1));
  auto b = second.run(deckReading("checkout_b", "1k"), {p});
  EXPECT_EQ(second.stats().pointsCached, 1);
  EXPECT_EQ(second.stats().processes, 0);
  EXPECT_EQ(b[0].hash, a[0].hash);
  spice::Runner third(options(d, 1));
  auto c = third.run(deckReading("checkout_b", "2k"), {p});
  EXPECT_EQ(third.stats().pointsCached, 0);
  EXPECT_NE(c[0].hash, a[0].hash);
}
