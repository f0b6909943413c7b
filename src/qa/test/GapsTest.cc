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
              double allowance, RowKind kind = RowKind::figure) {
  GapRow g;
  g.kind = kind;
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
  case Verdict::Excluded:
  case Verdict::NotRun:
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

// The three rows of the good fixture parse exactly: kind, op, bound,
// ceiling, allowance, line; the unbuilt row has no target.
TEST(GapsRead, GoodFixtureParsesExactly) {
  const std::string path = fixture("good.tsv");
  auto rows = readGaps(path);
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[0].id, "low_row");
  EXPECT_EQ(rows[0].kind, RowKind::figure);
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
  EXPECT_EQ(rows[1].kind, RowKind::excluded);
  EXPECT_EQ(rows[1].target, "> 5");
  EXPECT_EQ(rows[1].op, ">");
  EXPECT_EQ(rows[1].bound, 5.0);
  EXPECT_EQ(rows[1].ceiling, 2.25);
  EXPECT_EQ(rows[1].allowance, 0.125);
  EXPECT_EQ(rows[1].since, "2026-12-17");
  EXPECT_EQ(rows[1].line, 4);
  EXPECT_EQ(rows[2].id, "some:item");
  EXPECT_EQ(rows[2].kind, RowKind::unbuilt);
  EXPECT_EQ(rows[2].target, "-");
  EXPECT_EQ(rows[2].line, 5);
}

// An unknown kind is refused.
TEST(GapsRead, UnknownKind) { expectBadFile("bad_kind.tsv", 3, "GAPS-5"); }

// A figure row wider than twice its limit is refused (an excluded model),
// on both sides: past twice an upper limit, under half a lower one; a
// ceiling exactly at twice the limit is accepted (line 2).
TEST(GapsRead, FigurePastTwiceItsLimit) {
  expectBadFile("bad_figure_past_twice.tsv", 3, "GAPS-12");
  expectBadFile("bad_figure_under_half.tsv", 3, "GAPS-12");
}

// An unbuilt row carries no target and no measurement.
TEST(GapsRead, UnbuiltRowWithATarget) { expectBadFile("bad_unbuilt_target.tsv", 3, "GAPS-6"); }

// A row with four columns is named by file and line.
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

namespace {
Check onArc(const std::string &id, double value, const std::string &op, double bound,
            GateClass cls, bool written, std::vector<std::string> others = {}) {
  Check c = check(id, value, op, bound);
  c.cls = cls;
  c.arc.arc = "clock_to_q:Q";
  c.arc.written = written;
  c.arc.otherCauses = std::move(others);
  return c;
}
} // namespace

// What keeps an arc out: an accuracy gate that misses its target; a figure
// gate past twice its limit (half of it for a lower limit); never a check.
TEST(GapsAdmission, ExcludesByClass) {
  const double up = std::nextafter(25.0, kInf), down = std::nextafter(25.0, -kInf);
  EXPECT_FALSE(excludes(GateClass::accuracy, "<=", 25, 25));
  EXPECT_TRUE(excludes(GateClass::accuracy, "<=", 25, up));
  EXPECT_TRUE(excludes(GateClass::accuracy, "<", 25, 25));
  EXPECT_FALSE(excludes(GateClass::accuracy, ">=", 25, 25));
  EXPECT_TRUE(excludes(GateClass::accuracy, ">=", 25, down));
  EXPECT_TRUE(excludes(GateClass::accuracy, "<=", 25, kNan));
  EXPECT_FALSE(excludes(GateClass::figure, "<=", 5, 10));
  EXPECT_TRUE(excludes(GateClass::figure, "<=", 5, std::nextafter(10.0, kInf)));
  EXPECT_FALSE(excludes(GateClass::figure, "<=", 5, 7)); // a miss within twice: a figure row
  EXPECT_FALSE(excludes(GateClass::figure, ">=", 36, 18));
  EXPECT_TRUE(excludes(GateClass::figure, ">=", 36, std::nextafter(18.0, -kInf)));
  EXPECT_TRUE(excludes(GateClass::figure, "<=", 5, kNan));
  EXPECT_FALSE(excludes(GateClass::check, "<=", 5, 1e9));
  EXPECT_FALSE(excludes(GateClass::check, "<=", 5, kNan));
  EXPECT_EQ(gateClass("accuracy"), GateClass::accuracy);
  EXPECT_EQ(gateClass("figure"), GateClass::figure);
  EXPECT_EQ(gateClass("check"), GateClass::check);
  EXPECT_THROW(gateClass("gap"), std::runtime_error);
}

// On a written arc an accuracy gate is never a row, and an excluded row
// naming it fails: the run wrote what the list says it left out.
TEST(GapsAdmission, WrittenArcRefusesRows) {
  auto acc = [](double v) { return onArc("g", v, "<=", 25, GateClass::accuracy, true); };
  expectGate(acc(20), {}, Verdict::Pass);
  expectGate(acc(std::nextafter(25.0, kInf)), {}, Verdict::Fail);
  auto r = expectGate(acc(33), {gapRow("g", "<=", 25, 33.6, 0.5)}, Verdict::Fail);
  EXPECT_TRUE(has(r.note, "accuracy gate is never a row")) << r.note;
  r = expectGate(acc(20), {gapRow("g", "<=", 25, 33.6, 0.5, RowKind::excluded)}, Verdict::Fail);
  EXPECT_TRUE(has(r.note, "lists as excluded")) << r.note;
  // A figure gate on a written arc keeps the figure rules.
  auto fig = onArc("t", 9.9, "<=", 5, GateClass::figure, true);
  expectGate(fig, {gapRow("t", "<=", 5, 9.93, 0.2)}, Verdict::Gap);
}

// On an arc left out by this gate's own miss: an excluded row is needed and
// holds its ceiling; met, nan, no row or a figure row fail.
TEST(GapsAdmission, LeftOutByItsOwnMiss) {
  std::vector<GapRow> row = {gapRow("g", "<=", 25, 33.6, 0.2, RowKind::excluded)};
  auto c = [](double v) { return onArc("g", v, "<=", 25, GateClass::accuracy, false); };
  auto r = expectGate(c(33.56), row, Verdict::Excluded);
  EXPECT_FALSE(has(r.note, "tighten")) << r.note;
  expectGate(c(std::nextafter(33.6, kInf)), row, Verdict::PastCeiling);
  r = expectGate(c(30), row, Verdict::Excluded);
  EXPECT_TRUE(has(r.note, "tighten")) << r.note;
  r = expectGate(c(25), row, Verdict::StaleGap);
  EXPECT_TRUE(has(r.note, "now meets every gate")) << r.note;
  expectGate(c(kNan), row, Verdict::Fail);
  r = expectGate(c(33.56), {}, Verdict::Fail);
  EXPECT_TRUE(has(r.note, "does not name it")) << r.note;
  r = expectGate(c(33.56), {gapRow("g", "<=", 25, 33.6, 0.2)}, Verdict::Fail);
  EXPECT_TRUE(has(r.note, "an excluded row")) << r.note;
  // The same row on the arc put back into the written library fails.
  expectGate(onArc("g", 33.56, "<=", 25, GateClass::accuracy, true), row, Verdict::Fail);
  // A lower-bound gate in both directions.
  std::vector<GapRow> low = {gapRow("h", ">", 1, 0.9, 0.05, RowKind::excluded)};
  auto h = [](double v) { return onArc("h", v, ">", 1, GateClass::accuracy, false); };
  expectGate(h(0.95), low, Verdict::Excluded);
  expectGate(h(std::nextafter(0.9, -kInf)), low, Verdict::PastCeiling);
  expectGate(h(std::nextafter(1.0, kInf)), low, Verdict::StaleGap);
}

// On an arc another gate left out: not run, neither a pass nor a failure; a
// row on it is stale; an arc left out with no gate missing fails.
TEST(GapsAdmission, LeftOutByAnother) {
  auto c = onArc("g", 3, "<=", 25, GateClass::accuracy, false, {"other_gate"});
  auto r = expectGate(c, {}, Verdict::NotRun);
  EXPECT_TRUE(has(r.note, "other_gate")) << r.note;
  expectGate(c, {gapRow("g", "<=", 25, 33.6, 0.2, RowKind::excluded)}, Verdict::StaleGap);
  auto chk = onArc("k", kNan, "<=", 1, GateClass::check, false, {"other_gate"});
  expectGate(chk, {}, Verdict::NotRun);
  auto alone = onArc("g", 3, "<=", 25, GateClass::accuracy, false);
  r = expectGate(alone, {}, Verdict::Fail);
  EXPECT_TRUE(has(r.note, "no gate on it misses")) << r.note;
  // A figure gate left out by its own miss past twice its limit.
  auto tau = onArc("t", 10.42, "<=", 5, GateClass::figure, false);
  expectGate(tau, {gapRow("t", "<=", 5, 10.42, 0.2, RowKind::excluded)}, Verdict::Excluded);
  // ... and one within twice, left out by another gate: not run.
  auto near = onArc("t", 9.9, "<=", 5, GateClass::figure, false, {"other_gate"});
  expectGate(near, {}, Verdict::NotRun);
}

// An unbuilt row names an item, never a gate that ran.
TEST(GapsAdmission, UnbuiltRowOnAGateFails) {
  GapRow u;
  u.id = "g";
  u.kind = RowKind::unbuilt;
  u.file = "GAPS.tsv";
  u.line = 3;
  auto r = expectGate(check("g", 1, "<=", 25), {u}, Verdict::Fail);
  EXPECT_TRUE(has(r.note, "unbuilt")) << r.note;
}

// The list grouped by kind with a count per kind.
TEST(GapsRead, RenderByKindCounts) {
  auto text = renderByKind(readGaps(fixture("good.tsv")));
  EXPECT_TRUE(has(text, "3 row(s): 1 figure, 1 excluded, 1 unbuilt")) << text;
  EXPECT_LT(text.find("== figure (1) =="), text.find("== excluded (1) =="));
  EXPECT_LT(text.find("== excluded (1) =="), text.find("== unbuilt (1) =="));
  EXPECT_TRUE(has(renderByKind({}), "0 row(s): 0 figure, 0 excluded, 0 unbuilt"));
}
