#include "qa/Gaps.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace notch::qa;

namespace {

const double kNan = std::numeric_limits<double>::quiet_NaN();
const double kInf = std::numeric_limits<double>::infinity();

Check check(const std::string &id, double value, const std::string &op, double bound) {
  return {id, "a figure", value, op, bound};
}

GapRow gapRow(const std::string &id, const std::string &op, double bound, double ceiling,
              double allowance) {
  GapRow g;
  g.id = id;
  g.op = op;
  g.bound = bound;
  std::ostringstream t;
  t << op << " " << bound;
  g.target = t.str();
  g.ceiling = ceiling;
  g.allowance = allowance;
  g.file = "GAPS.tsv";
  g.line = 7;
  return g;
}

// The failing verdicts, spelled out independently of GateResult::failed().
bool shouldFail(Verdict v) {
  switch (v) {
  case Verdict::Pass:
  case Verdict::Gap:
    return false;
  case Verdict::Fail:
  case Verdict::StaleGap:
  case Verdict::PastCeiling:
    return true;
  }
  return true;
}

GateResult expectGate(const Check &c, const std::vector<GapRow> &gaps, Verdict v) {
  auto r = gate(c, gaps);
  EXPECT_EQ(r.verdict, v) << c.op << " " << c.bound << ", value " << c.measured << ": got "
                          << verdictName(r.verdict) << " (" << r.note << ")";
  EXPECT_EQ(r.failed(), shouldFail(v)) << c.op << ", value " << c.measured;
  return r;
}

bool has(const std::string &s, const std::string &part) {
  return s.find(part) != std::string::npos;
}

// A gap that is not told to tighten.
void expectPlainGap(const Check &c, const std::vector<GapRow> &gaps) {
  auto r = expectGate(c, gaps, Verdict::Gap);
  EXPECT_FALSE(has(r.note, "tighten")) << c.op << ", value " << c.measured << ": " << r.note;
}

// A gap that is told to tighten its row to the new value.
void expectTightenGap(const Check &c, const std::vector<GapRow> &gaps, const std::string &to) {
  auto r = expectGate(c, gaps, Verdict::Gap);
  EXPECT_TRUE(has(r.note, "tighten")) << c.op << ", value " << c.measured << ": " << r.note;
  EXPECT_TRUE(has(r.note, to)) << r.note;
}

// Unlisted: bound-eps, bound, bound+eps and nan against `op` at bound 25,
// with another id listed so only the check's own id may count.
void expectUnlisted(const std::string &op, Verdict below, Verdict at, Verdict above) {
  std::vector<GapRow> others = {gapRow("other_id", op, 25, op[0] == '<' ? 40 : 10, 0.5)};
  const double down = std::nextafter(25.0, -kInf), up = std::nextafter(25.0, kInf);
  expectGate(check("x", down, op, 25), others, below);
  expectGate(check("x", 25, op, 25), others, at);
  expectGate(check("x", up, op, 25), others, above);
  expectGate(check("x", kNan, op, 25), others, Verdict::Fail);
  expectGate(check("x", kNan, op, 25), {}, Verdict::Fail);
}

// Listed, everything but the target itself: ceiling edges, allowance edges,
// nan, and a row whose target disagrees with the check's.
void expectListed(const std::string &op, double bound, double ceiling, double allowance) {
  std::vector<GapRow> gaps = {gapRow("g", op, bound, ceiling, allowance)};
  const double worseDir = op[0] == '<' ? kInf : -kInf;
  const double edge = op[0] == '<' ? ceiling - allowance : ceiling + allowance;
  auto past = expectGate(check("g", std::nextafter(ceiling, worseDir), op, bound), gaps,
                         Verdict::PastCeiling);
  EXPECT_TRUE(has(past.note, "ceiling")) << past.note;
  expectPlainGap(check("g", ceiling, op, bound), gaps);
  expectPlainGap(check("g", std::nextafter(ceiling, -worseDir), op, bound), gaps);
  expectPlainGap(check("g", edge, op, bound), gaps);
  std::ostringstream beyond;
  beyond << std::nextafter(edge, -worseDir);
  expectTightenGap(check("g", std::nextafter(edge, -worseDir), op, bound), gaps, beyond.str());
  expectGate(check("g", kNan, op, bound), gaps, Verdict::Fail);
  auto other = expectGate(check("g", ceiling, op, bound + 1), gaps, Verdict::Fail);
  EXPECT_TRUE(has(other.note, "disagrees")) << other.note;
  const std::string flipped = op.size() == 2 ? op.substr(0, 1) : op + "=";
  other = expectGate(check("g", ceiling, flipped, bound), gaps, Verdict::Fail);
  EXPECT_TRUE(has(other.note, "disagrees")) << other.note;
}

std::string fixture(const std::string &name) {
  return std::string(NOTCH_SOURCE_DIR) + "/tests/cases/gaps/" + name;
}

// readGaps on a bad fixture must throw, naming message id, file and line.
void expectBadFile(const std::string &name, int line, const std::string &msgId) {
  const std::string path = fixture(name);
  std::string what = "(did not throw)";
  try {
    readGaps(path);
  } catch (const std::runtime_error &e) {
    what = e.what();
  }
  EXPECT_TRUE(has(what, path + " line " + std::to_string(line))) << what;
  EXPECT_EQ(what.rfind(msgId + " ", 0), 0u) << what;
}

} // namespace

// Unlisted `<=`: the bound itself passes, a hair above fails, nan fails.
TEST(GapsGate, UnlistedLessEqual) {
  expectUnlisted("<=", Verdict::Pass, Verdict::Pass, Verdict::Fail);
}

// Unlisted `<`: the bound itself fails.
TEST(GapsGate, UnlistedLess) {
  expectUnlisted("<", Verdict::Pass, Verdict::Fail, Verdict::Fail);
}

// Unlisted `>=`: the bound itself passes, a hair below fails, nan fails.
TEST(GapsGate, UnlistedGreaterEqual) {
  expectUnlisted(">=", Verdict::Fail, Verdict::Pass, Verdict::Pass);
}

// Unlisted `>`: the bound itself fails.
TEST(GapsGate, UnlistedGreater) {
  expectUnlisted(">", Verdict::Fail, Verdict::Fail, Verdict::Pass);
}

// Listed `<=`: ceiling and allowance edges; meeting the bound exactly is stale.
TEST(GapsGate, ListedLessEqual) {
  expectListed("<=", 25, 33.5, 0.5);
  std::vector<GapRow> gaps = {gapRow("g", "<=", 25, 33.5, 0.5)};
  auto r = expectGate(check("g", 25, "<=", 25), gaps, Verdict::StaleGap);
  EXPECT_TRUE(has(r.note, "remove its GAPS.tsv row")) << r.note;
  expectTightenGap(check("g", 26, "<=", 25), gaps, "to 26");
}

// Listed `<`: the bound itself is still a gap, a hair under it is stale.
TEST(GapsGate, ListedLess) {
  expectListed("<", 25, 33.5, 0.5);
  std::vector<GapRow> gaps = {gapRow("g", "<", 25, 33.5, 0.5)};
  expectTightenGap(check("g", 25, "<", 25), gaps, "to 25");
  expectGate(check("g", std::nextafter(25.0, -kInf), "<", 25), gaps, Verdict::StaleGap);
}

// Listed `>=`: ceiling below the bound; meeting the bound exactly is stale.
TEST(GapsGate, ListedGreaterEqual) {
  expectListed(">=", 36, 30.5, 0.5);
  std::vector<GapRow> gaps = {gapRow("g", ">=", 36, 30.5, 0.5)};
  auto r = expectGate(check("g", 36, ">=", 36), gaps, Verdict::StaleGap);
  EXPECT_TRUE(has(r.note, "remove its GAPS.tsv row")) << r.note;
  expectTightenGap(check("g", 35, ">=", 36), gaps, "to 35");
}

// Listed `>`: the bound itself is still a gap, a hair over it is stale.
TEST(GapsGate, ListedGreater) {
  expectListed(">", 5, 2.25, 0.125);
  std::vector<GapRow> gaps = {gapRow("g", ">", 5, 2.25, 0.125)};
  expectTightenGap(check("g", 5, ">", 5), gaps, "to 5");
  expectGate(check("g", std::nextafter(5.0, kInf), ">", 5), gaps, Verdict::StaleGap);
}

// A zero allowance still lets the value sit at the ceiling without a note.
TEST(GapsGate, ZeroAllowance) {
  std::vector<GapRow> gaps = {gapRow("g", "<=", 1, 2, 0)};
  expectPlainGap(check("g", 2, "<=", 1), gaps);
  expectTightenGap(check("g", 1.5, "<=", 1), gaps, "to 1.5");
  expectGate(check("g", 2.001, "<=", 1), gaps, Verdict::PastCeiling);
}

// An unknown operator is an error, not a verdict, even with a nan value.
TEST(GapsGate, UnknownOperatorThrows) {
  EXPECT_THROW(gate(check("x", 1, "==", 1), {}), std::runtime_error);
  EXPECT_THROW(gate(check("x", kNan, "=<", 1), {}), std::runtime_error);
  EXPECT_THROW(worse("!=", 1, 2), std::runtime_error);
}

// worse(): higher is worse for upper bounds, lower for lower bounds; equal is not worse.
TEST(GapsGate, WorseDirection) {
  for (std::string op : {"<=", "<"}) {
    EXPECT_TRUE(worse(op, 34, 33.6)) << op;
    EXPECT_FALSE(worse(op, 33, 33.6)) << op;
    EXPECT_FALSE(worse(op, 33.6, 33.6)) << op;
  }
  for (std::string op : {">=", ">"}) {
    EXPECT_TRUE(worse(op, 33, 33.6)) << op;
    EXPECT_FALSE(worse(op, 34, 33.6)) << op;
    EXPECT_FALSE(worse(op, 33.6, 33.6)) << op;
  }
}

// The CLI prints verdictName only: every failing verdict must read FAIL.
TEST(GapsGate, FailingVerdictsReadFail) {
  EXPECT_STREQ(verdictName(Verdict::Pass), "PASS");
  EXPECT_STREQ(verdictName(Verdict::Gap), "GAP");
  EXPECT_EQ(std::string(verdictName(Verdict::Fail)).rfind("FAIL", 0), 0u);
  EXPECT_EQ(std::string(verdictName(Verdict::StaleGap)).rfind("FAIL", 0), 0u);
  EXPECT_EQ(std::string(verdictName(Verdict::PastCeiling)).rfind("FAIL", 0), 0u);
}

// Both rows of the good fixture parse exactly: op, bound, ceiling, allowance, line.
TEST(GapsRead, GoodFixtureParsesExactly) {
  const std::string path = fixture("good.tsv");
  auto rows = readGaps(path);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].id, "low_row");
  EXPECT_EQ(rows[0].figure, "a figure that must stay low (%)");
  EXPECT_EQ(rows[0].target, "<= 25");
  EXPECT_EQ(rows[0].op, "<=");
  EXPECT_EQ(rows[0].bound, 25.0);
  EXPECT_EQ(rows[0].ceiling, 33.6);
  EXPECT_EQ(rows[0].allowance, 0.5);
  EXPECT_EQ(rows[0].since, "2026-12-16");
  EXPECT_EQ(rows[0].file, path);
  EXPECT_EQ(rows[0].line, 2);
  EXPECT_EQ(rows[1].id, "high_row");
  EXPECT_EQ(rows[1].target, "> 5");
  EXPECT_EQ(rows[1].op, ">");
  EXPECT_EQ(rows[1].bound, 5.0);
  EXPECT_EQ(rows[1].ceiling, 2.25);
  EXPECT_EQ(rows[1].allowance, 0.125);
  EXPECT_EQ(rows[1].since, "2026-12-17");
  EXPECT_EQ(rows[1].line, 4);
}

// A row with three columns is named by file and line.
TEST(GapsRead, WrongColumnCount) { expectBadFile("bad_columns.tsv", 3, "GAPS-3"); }

// "33.6 0.5" (no ±) is not a ceiling with an allowance.
TEST(GapsRead, MissingPlusMinus) { expectBadFile("bad_no_plusminus.tsv", 3, "GAPS-9"); }

// A non-numeric ceiling is refused; the blank line before it still counts.
TEST(GapsRead, NonNumericCeiling) { expectBadFile("bad_ceiling_number.tsv", 4, "GAPS-9"); }

// "=<" is not an operator.
TEST(GapsRead, BadTargetOperator) { expectBadFile("bad_target_op.tsv", 3, "GAPS-8"); }

// A ceiling that already meets its target could never be a gap.
TEST(GapsRead, CeilingMeetsTarget) { expectBadFile("bad_ceiling_meets_target.tsv", 3, "GAPS-11"); }

// "33.6%" is not a number: the whole cell must parse, not a prefix of it.
TEST(GapsRead, CeilingWithSuffix) { expectBadFile("bad_ceiling_suffix.tsv", 3, "GAPS-9"); }

// A negative allowance is refused.
TEST(GapsRead, NegativeAllowance) { expectBadFile("bad_negative_allowance.tsv", 3, "GAPS-9"); }

// The same id twice would make the gate's row ambiguous.
TEST(GapsRead, DuplicateId) { expectBadFile("bad_duplicate_id.tsv", 4, "GAPS-10"); }

// The repository's GAPS.tsv parses, with one row per data line counted here.
TEST(GapsRead, RepoListParsesEveryLine) {
  const std::string path = std::string(NOTCH_SOURCE_DIR) + "/GAPS.tsv";
  std::ifstream in(path);
  ASSERT_TRUE(in) << path;
  std::string line;
  size_t dataLines = 0;
  for (int n = 1; std::getline(in, line); ++n)
    dataLines += n > 1 && !line.empty();
  auto rows = readGaps(path);
  ASSERT_EQ(rows.size(), dataLines);
  for (auto &r : rows) {
    EXPECT_FALSE(r.id.empty()) << "line " << r.line;
    EXPECT_FALSE(r.since.empty()) << "line " << r.line;
  }
}
