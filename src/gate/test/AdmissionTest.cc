// Admission and the engine's verdicts on arcs, on a tiny run
// (tests/cases/admission): a written library without internal_power:D, the
// candidate with it, findings whose medians are worked out by hand here.
#include "gate/Admission.hh"
#include "gate/Engine.hh"
#include "liberty/LibertyWriter.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace notch;

namespace {
const std::string kCell = "sky130_fd_sc_hd__dfxtp_1";
const std::string kStem = kCell + "__tt_025C_1v80__plain";
std::string dir() { return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/admission/"; }
std::string written() { return dir() + "out/cells/" + kStem + ".lib"; }
std::string candidate() { return dir() + "out/cells/candidate/" + kStem + ".lib"; }

gate::Sample sample() {
  gate::Sample s;
  s.cells = {"dfxtp_1"};
  s.corners = {"tt_025C_1v80"};
  s.kinds = {"plain"};
  s.out = dir() + "out";
  return s;
}

std::vector<gate::Gate> gates(const gate::Sample &s = sample()) {
  return gate::expand(gate::readSpec(dir() + "gates.tsv"), s);
}

std::vector<qa::GapRow> gaps(const std::string &name) { return qa::readGaps(dir() + name); }

const gate::Outcome &outcome(const gate::Report &r, const std::string &id) {
  for (auto &o : r.outcomes)
    if (o.gate.id == id)
      return o;
  throw std::runtime_error("no outcome " + id);
}

std::set<std::string> arcsOf(const std::string &lib) {
  auto l = liberty::readLibertyFile(lib);
  return gate::libertyArcs(*l.cell(kCell));
}

// A copy of the written library, edited by `edit`, in a folder of its own
// with the fixture's findings, excluded table and candidate beside it.
gate::Sample editedCopy(const std::string &name,
                        const std::function<std::string(std::string)> &edit) {
  namespace fs = std::filesystem;
  fs::path d = fs::path(::testing::TempDir()) / ("notch_admission_" + name);
  fs::create_directories(d / "cells");
  std::ifstream in(written());
  std::stringstream ss;
  ss << in.rdbuf();
  std::ofstream(d / "cells" / (kStem + ".lib")) << edit(ss.str());
  for (const char *ext : {".findings.tsv", ".excluded.tsv"})
    fs::copy_file(dir() + "out/cells/" + kStem + ext, d / "cells" / (kStem + ext),
                  fs::copy_options::overwrite_existing);
  fs::create_directories(d / "cells" / "candidate");
  fs::copy_file(candidate(), d / "cells" / "candidate" / (kStem + ".lib"),
                fs::copy_options::overwrite_existing);
  gate::Sample s = sample();
  s.out = d.string();
  return s;
}

std::string replaceOnce(std::string s, const std::string &from, const std::string &to) {
  auto at = s.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  return at == std::string::npos ? s : s.replace(at, from.size(), to);
}
} // namespace

// The arcs a cell holds, by kind and pin.
TEST(Admission, ArcsOfACell) {
  EXPECT_EQ(arcsOf(candidate()),
            (std::set<std::string>{"clock_to_q:Q", "setup_hold:D", "internal_power:D"}));
  EXPECT_EQ(arcsOf(written()), (std::set<std::string>{"clock_to_q:Q", "setup_hold:D"}));
  EXPECT_TRUE(gate::isLibertyArc("setup_hold:D"));
  EXPECT_FALSE(gate::isLibertyArc("resolution:D:fall"));
  EXPECT_THROW(gate::isLibertyArc("clock_to_q"), std::runtime_error);
  EXPECT_THROW(gate::isLibertyArc("resolution:D"), std::runtime_error);
}

// Removing an arc takes its groups and nothing else; what is written reads
// back with the other arcs whole.
TEST(Admission, RemoveArcLeavesTheRest) {
  auto root = liberty::parseLibertyFile(candidate());
  liberty::LibertyGroup *cell = nullptr;
  for (auto &g : root->groups)
    if (g->type == "cell")
      cell = g.get();
  ASSERT_TRUE(cell);
  EXPECT_EQ(gate::removeArc(*cell, "internal_power:D"), 1u);
  EXPECT_EQ(gate::removeArc(*cell, "internal_power:D"), 0u);
  EXPECT_EQ(gate::removeArc(*cell, "setup_hold:D"), 2u);
  std::ostringstream o;
  liberty::writeLiberty(o, *root);
  auto back = liberty::readLiberty(liberty::parseLibertyString(o.str(), "removed"), "removed");
  EXPECT_EQ(gate::libertyArcs(*back.cell(kCell)), std::set<std::string>{"clock_to_q:Q"});
  EXPECT_EQ(back.cell(kCell)->pin("Q")->timing.at(0).tables.size(), 4u);
}

// The medians, by hand: clock-to-Q |-6.67|, 10, |-3.23| -> 6.67; setup/hold
// 5.88, 11.1 -> 8.50; D energy 50, 50 -> 50 (the candidate's, as D's power
// is not in the written file).
TEST(Admission, MedianOfWhatIsWritten) {
  auto f = [](const std::string &lib, const char *pin, const char *cls) {
    return gate::evaluate({"median_lib", lib, kCell,
                           dir() + "out/cells/" + kStem + ".findings.tsv", pin, cls})
        .value();
  };
  EXPECT_NEAR(f(written(), "Q", "delay"), 100 * 0.02 / 0.3, 1e-9);
  EXPECT_NEAR(f(written(), "D", "constraint"), 100 * (0.005 / 0.085 + 0.005 / 0.045) / 2, 1e-9);
  EXPECT_NEAR(f(candidate(), "D", "power"), 50, 1e-9);
  EXPECT_THROW(f(written(), "D", "power"), std::runtime_error); // not written: no table
}

// Each arc is decided on its own gates, on the candidate: D's energy misses
// 40 % and is left out; a gate with nothing to read keeps its arc out too.
TEST(Admission, DecideOnTheCandidate) {
  auto d = gate::decideArcs(gates(), [](const gate::Gate &) { return true; });
  ASSERT_EQ(d.size(), 3u);
  std::map<std::string, const gate::ArcDecision *> by;
  for (auto &x : d)
    by[x.arc] = &x;
  EXPECT_TRUE(by.at("clock_to_q:Q")->admitted());
  EXPECT_TRUE(by.at("setup_hold:D")->admitted());
  ASSERT_FALSE(by.at("internal_power:D")->admitted());
  EXPECT_EQ(by.at("internal_power:D")->causes.at(0).gate, "power_D");
  EXPECT_NEAR(by.at("internal_power:D")->causes.at(0).measured, 50, 1e-9);
  // Only the arcs the run measured are decided.
  auto some = gate::decideArcs(gates(), [](const gate::Gate &g) { return g.arc == "setup_hold:D"; });
  ASSERT_EQ(some.size(), 1u);
  // A source that cannot be read is a miss, with its reason.
  auto g = gates();
  g[0].candidate[1] = dir() + "no_such.lib";
  auto lost = gate::decideArcs(g, [](const gate::Gate &x) { return x.arc == "clock_to_q:Q"; });
  ASSERT_EQ(lost.at(0).causes.size(), 1u);
  EXPECT_NE(lost[0].causes[0].figure.find("not computed"), std::string::npos);
  EXPECT_TRUE(std::isnan(lost[0].causes[0].measured));
}

// A figure gate admits up to twice its limit and excludes just past it.
TEST(Admission, FigureGateAdmitsWithinTwice) {
  auto g = gates();
  g[2].cls = qa::GateClass::figure;
  g[2].bound = 25; // D energy 50 %: exactly twice 25
  auto d = gate::decideArcs(g, [](const gate::Gate &x) { return x.arc == "internal_power:D"; });
  EXPECT_TRUE(d.at(0).admitted());
  g[2].bound = std::nextafter(25.0, 0.0);
  d = gate::decideArcs(g, [](const gate::Gate &x) { return x.arc == "internal_power:D"; });
  EXPECT_FALSE(d.at(0).admitted());
}

// The excluded table reads back as written.
TEST(Admission, ExcludedTableRoundTrip) {
  auto d = gate::decideArcs(gates(), [](const gate::Gate &) { return true; });
  std::string text = gate::excludedHeader() + "\n" + gate::excludedRows(d);
  namespace fs = std::filesystem;
  fs::path p = fs::path(::testing::TempDir()) / "notch_excluded_roundtrip.tsv";
  std::ofstream(p) << text;
  auto rows = gate::readExcluded(p.string());
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows[0].arc, "internal_power:D");
  EXPECT_EQ(rows[0].gate, "power_D");
  EXPECT_NEAR(rows[0].measured, 50, 1e-6);
  auto fixture = gate::readExcluded(dir() + "out/cells/" + kStem + ".excluded.tsv");
  ASSERT_EQ(fixture.size(), 1u);
  EXPECT_EQ(fixture[0].arc, "internal_power:D");
}

// The run as it stands: the written arcs pass, the left-out one is excluded
// by its listed row, and its put-back case fails.
TEST(GateArcs, LeftOutArcIsExcludedAndPutBackFails) {
  auto r = gate::evaluateAll(gates(), gaps("gaps_excluded.tsv"));
  EXPECT_TRUE(r.ok()) << gate::renderReport(r);
  EXPECT_EQ(outcome(r, "delay_Q").result.verdict, qa::Verdict::Pass);
  auto &p = outcome(r, "power_D");
  EXPECT_EQ(p.result.verdict, qa::Verdict::Excluded);
  EXPECT_FALSE(p.arc.written);
  bool putBack = false;
  for (auto &c : p.cases) {
    EXPECT_TRUE(c.ok()) << c.name;
    if (c.name == "put-back") {
      putBack = true;
      EXPECT_TRUE(c.result.failed());
    }
  }
  EXPECT_TRUE(putBack);
}

// A left-out arc the list does not name fails the run.
TEST(GateArcs, UnlistedExclusionFails) {
  auto r = gate::evaluateAll(gates(), gaps("gaps_none.tsv"));
  EXPECT_FALSE(r.ok());
  EXPECT_EQ(outcome(r, "power_D").result.verdict, qa::Verdict::Fail);
}

// A run that left the arc out without its excluded table saying so fails.
TEST(GateArcs, SilentExcludedTableFails) {
  auto g = gates();
  for (auto &x : g)
    x.excludedTable = dir() + "out/cells/" + kStem + ".silent.excluded.tsv";
  auto r = gate::evaluateAll(g, gaps("gaps_excluded.tsv"));
  EXPECT_FALSE(r.ok());
  ASSERT_FALSE(r.errors.empty());
  EXPECT_NE(r.errors[0].find("GATE-16"), std::string::npos) << r.errors[0];
}

// A copy of the written library with the missing arc put back in fails on
// that arc, listed or not.
TEST(GateArcs, MissingArcPutBackFails) {
  auto s = editedCopy("put_back", [](std::string) {
    std::ifstream in(candidate());
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
  });
  for (const char *list : {"gaps_excluded.tsv", "gaps_none.tsv"}) {
    auto r = gate::evaluateAll(gates(s), gaps(list));
    EXPECT_FALSE(r.ok()) << list;
    EXPECT_TRUE(outcome(r, "power_D").arc.written) << list;
    EXPECT_EQ(outcome(r, "power_D").result.verdict, qa::Verdict::Fail) << list;
    EXPECT_EQ(outcome(r, "delay_Q").result.verdict, qa::Verdict::Pass) << list;
  }
}

// An admitted arc's written table moved past its limit fails, whichever
// side: clock-to-Q 30 % slow, then 30 % fast, at two of its three points;
// moved to just inside (24 %), it passes. The other arc stands as measured.
TEST(GateArcs, WrittenTableMovedPastItsLimitFails) {
  auto moved = [](double f) {
    return [f](std::string t) {
      char a[32], b[32];
      std::snprintf(a, sizeof a, "%.6f", 0.3 * f);
      std::snprintf(b, sizeof b, "%.6f", 1.0 * f);
      return replaceOnce(t, "values (\"0.280, 1.100\"", std::string("values (\"") + a + ", " + b + "\"");
    };
  };
  for (double f : {1.30, 0.70, 1.24, 0.76}) {
    auto s = editedCopy("moved_" + std::to_string(f), moved(f));
    auto r = gate::evaluateAll(gates(s), gaps("gaps_excluded.tsv"));
    bool past = std::abs(f - 1) > 0.25;
    EXPECT_NEAR(outcome(r, "delay_Q").measured, 100 * std::abs(f - 1), 1e-6) << f;
    EXPECT_EQ(outcome(r, "delay_Q").result.failed(), past) << f;
    EXPECT_EQ(r.ok(), !past) << f;
    EXPECT_EQ(outcome(r, "constraint_D").result.verdict, qa::Verdict::Pass) << f;
  }
}

// One written arc of a two-arc cell just past its limit, the other as
// measured: the cell fails; just inside, it passes. The engine lists both.
TEST(GateArcs, SingleArcAmongManyFailsTheCell) {
  auto r = gate::evaluateAll(gates(), gaps("gaps_excluded.tsv"));
  size_t past = 0, inside = 0;
  for (auto &l : r.arcCases) {
    past += l.find(" past+ ") != std::string::npos && l.find("cell FAILS") != std::string::npos;
    inside += l.find(" inside+ ") != std::string::npos && l.find("cell passes") != std::string::npos;
  }
  EXPECT_EQ(past, 2u);   // clock_to_q:Q and setup_hold:D, each in turn
  EXPECT_EQ(inside, 2u);
  for (auto &e : r.errors)
    EXPECT_EQ(e.find("GATE-17"), std::string::npos) << e;
}
