#include "qa/Gaps.hh"

#include "report/Tsv.hh"
#include "report/Text.hh"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace notch::qa {

namespace {

const std::string kPlusMinus = "\xC2\xB1"; // U+00B1 '±' in UTF-8
const char *kHeader = "id\tkind\tfigure\ttarget\tmeasured\tsince";

[[noreturn]] void rowError(const std::string &id, const std::string &path, int n,
                           const std::string &what) {
  throw std::runtime_error(id + " " + path + " line " + std::to_string(n) + ": " + what);
}

bool knownOp(const std::string &op) {
  return op == "<=" || op == ">=" || op == "<" || op == ">";
}

// True for "<=" and "<": the figure must stay low, so worse means higher.
bool upperBound(const std::string &op) {
  if (op == "<=" || op == "<")
    return true;
  if (op == ">=" || op == ">")
    return false;
  throw std::runtime_error("GAPS-4 unknown operator '" + op + "'");
}

bool meets(const std::string &op, double value, double bound) {
  bool up = upperBound(op);
  if (!std::isfinite(value))
    return false;
  if (op.size() == 2)
    return up ? value <= bound : value >= bound;
  return up ? value < bound : value > bound;
}

// The widest a figure may be and still describe its model: twice its limit
// (half of it for a figure that must stay high).
double twice(const std::string &op, double bound) {
  return upperBound(op) ? 2 * bound : bound / 2;
}

std::string fmt(double v) {
  std::ostringstream o;
  o << v;
  return o.str();
}

RowKind parseKind(const std::string &s, const std::string &path, int n) {
  if (s == "figure")
    return RowKind::figure;
  if (s == "excluded")
    return RowKind::excluded;
  if (s == "unbuilt")
    return RowKind::unbuilt;
  rowError("GAPS-5", path, n, "kind '" + s + "' is not figure, excluded or unbuilt");
}

// target: "<op> <bound>", e.g. "<= 25".
void parseTarget(GapRow &g, const std::string &path, int n) {
  auto sp = g.target.find(' ');
  g.op = g.target.substr(0, sp);
  if (sp == std::string::npos || !knownOp(g.op))
    rowError("GAPS-8", path, n, "target '" + g.target +
                                    "' must be '<op> <bound>' with op one of <=, >=, <, >");
  if (!report::parseNumber(g.target.substr(sp + 1), g.bound))
    rowError("GAPS-8", path, n, "target '" + g.target + "': bound is not a finite number");
}

// measured: "<ceiling> ±<allowance>", e.g. "33.6 ±0.5".
void parseCeiling(GapRow &g, const std::string &measured, const std::string &path, int n) {
  auto pm = measured.find(" " + kPlusMinus);
  if (pm == std::string::npos)
    rowError("GAPS-9", path, n, "measured '" + measured +
                                    "' must be '<ceiling> " + kPlusMinus + "<allowance>'");
  if (!report::parseNumber(measured.substr(0, pm), g.ceiling))
    rowError("GAPS-9", path, n, "measured '" + measured + "': ceiling is not a finite number");
  if (!report::parseNumber(measured.substr(pm + 1 + kPlusMinus.size()), g.allowance) ||
      g.allowance < 0)
    rowError("GAPS-9", path, n,
             "measured '" + measured + "': allowance is not a finite number >= 0");
  if (meets(g.op, g.ceiling, g.bound))
    rowError("GAPS-11", path, n, "ceiling " + fmt(g.ceiling) + " meets the target '" +
                                     g.target + "': a met figure has no row");
  if (g.kind == RowKind::figure && worse(g.op, g.ceiling, twice(g.op, g.bound)))
    rowError("GAPS-12", path, n, "ceiling " + fmt(g.ceiling) + " is past twice the limit ('" +
                                     g.target + "'): such a model is excluded, not a figure");
}

GapRow parseGapRow(const std::string &line, const std::string &path, int n) {
  auto c = report::splitTabs(line);
  if (c.size() != 6)
    rowError("GAPS-3", path, n,
             "6 tab-separated columns expected, found " + std::to_string(c.size()));
  GapRow g;
  g.id = c[0];
  g.kind = parseKind(c[1], path, n);
  g.figure = c[2];
  g.target = c[3];
  g.since = c[5];
  g.file = path;
  g.line = n;
  if (g.id.empty())
    rowError("GAPS-3", path, n, "empty id");
  if (g.figure.empty())
    rowError("GAPS-3", path, n, "empty figure: a row says what is missing");
  if (g.kind == RowKind::unbuilt) {
    if (g.target != "-" || c[4] != "-")
      rowError("GAPS-6", path, n, "an unbuilt row has no target and no measurement: '-'");
    return g;
  }
  parseTarget(g, path, n);
  parseCeiling(g, c[4], path, n);
  return g;
}

std::string where(const GapRow &g) { return g.file + " line " + std::to_string(g.line); }

std::string list(const std::vector<std::string> &v) {
  std::string s;
  for (auto &x : v)
    s += (s.empty() ? "" : ", ") + x;
  return s;
}

// A row's ceiling rules, for a figure (Gap) or an excluded arc (Excluded).
GateResult withinCeiling(const Check &c, const GapRow &g, Verdict inside) {
  std::string ceiling = fmt(g.ceiling) + " " + kPlusMinus + fmt(g.allowance);
  if (worse(c.op, c.measured, g.ceiling))
    return {Verdict::PastCeiling, "worse than its ceiling " + ceiling + " (" + where(g) + ")"};
  double edge = upperBound(c.op) ? g.ceiling - g.allowance : g.ceiling + g.allowance;
  if (worse(c.op, edge, c.measured))
    return {inside, "better than its ceiling " + ceiling + " by more than the allowance: " +
                        "tighten the row (" + where(g) + ") to " + fmt(c.measured)};
  return {inside, ""};
}

GateResult sameTarget(const Check &c, const GapRow &g) {
  if (g.op != c.op || g.bound != c.bound)
    return {Verdict::Fail, where(g) + ": the row's target '" + g.target +
                               "' disagrees with the gate's '" + c.op + " " + fmt(c.bound) +
                               "'"};
  if (!std::isfinite(c.measured))
    return {Verdict::Fail, "no measurement (" + fmt(c.measured) + ") for a listed row"};
  return {Verdict::Pass, ""};
}

// The gate on no arc or on a written one.
GateResult gateWritten(const Check &c, const GapRow *g) {
  bool ok = c.passes();
  if (g && g->kind == RowKind::excluded)
    return {Verdict::Fail, c.arc.arc.empty()
                               ? where(*g) + " lists a gate on no arc as excluded"
                               : "the run wrote arc " + c.arc.arc + ", which " + where(*g) +
                                     " lists as excluded: remove the row or leave the arc out"};
  if (g && c.cls == GateClass::accuracy)
    return {Verdict::Fail, "an accuracy gate is never a row of the list (" + where(*g) +
                               "): a miss leaves its arc out of the library"};
  if (g) {
    auto t = sameTarget(c, *g);
    if (t.verdict == Verdict::Fail)
      return t;
    if (ok)
      return {Verdict::StaleGap, "met: remove its GAPS.tsv row (" + where(*g) + ")"};
    return withinCeiling(c, *g, Verdict::Gap);
  }
  if (ok)
    return {Verdict::Pass, ""};
  if (!std::isfinite(c.measured))
    return {Verdict::Fail, "no measurement (" + fmt(c.measured) + ")"};
  return {Verdict::Fail, "misses its target " + c.op + " " + fmt(c.bound)};
}

// The gate on an arc the run left out of its library.
GateResult gateLeftOut(const Check &c, const GapRow *g) {
  const std::string &arc = c.arc.arc;
  bool cause = c.cls != GateClass::check && excludes(c.cls, c.op, c.bound, c.measured);
  if (!cause) {
    if (g && g->kind == RowKind::excluded && c.arc.otherCauses.empty())
      return {Verdict::StaleGap, "arc " + arc + " now meets every gate: write it and remove " +
                                     where(*g)};
    if (g)
      return {Verdict::StaleGap, "this gate no longer keeps arc " + arc +
                                     " out: remove its row (" + where(*g) + ")"};
    if (c.arc.otherCauses.empty())
      return {Verdict::Fail, "arc " + arc +
                                 " is missing from the written library though no gate on it "
                                 "misses"};
    return {Verdict::NotRun, "not run: arc " + arc + " is excluded by " +
                                 list(c.arc.otherCauses)};
  }
  if (!g)
    return {Verdict::Fail, "the run excluded arc " + arc + " on this gate (" + fmt(c.measured) +
                               " against " + c.op + " " + fmt(c.bound) +
                               "); the list does not name it"};
  if (g->kind != RowKind::excluded)
    return {Verdict::Fail, where(*g) + " lists it as a " + rowKindName(g->kind) +
                               ", but the run excluded arc " + arc + ": an excluded row"};
  auto t = sameTarget(c, *g);
  if (t.verdict == Verdict::Fail)
    return t;
  return withinCeiling(c, *g, Verdict::Excluded);
}

} // namespace

const char *rowKindName(RowKind k) {
  switch (k) {
  case RowKind::figure: return "figure";
  case RowKind::excluded: return "excluded";
  case RowKind::unbuilt: return "unbuilt";
  }
  return "?";
}

GateClass gateClass(const std::string &name) {
  if (name == "accuracy")
    return GateClass::accuracy;
  if (name == "figure")
    return GateClass::figure;
  if (name == "check")
    return GateClass::check;
  throw std::runtime_error("GAPS-13 gate class '" + name + "' is not accuracy, figure or check");
}

const char *gateClassName(GateClass c) {
  switch (c) {
  case GateClass::accuracy: return "accuracy";
  case GateClass::figure: return "figure";
  case GateClass::check: return "check";
  }
  return "?";
}

bool excludes(GateClass cls, const std::string &op, double bound, double value) {
  switch (cls) {
  case GateClass::accuracy: return !meets(op, value, bound);
  case GateClass::figure: return !std::isfinite(value) || worse(op, value, twice(op, bound));
  case GateClass::check: return false;
  }
  return false;
}

std::vector<GapRow> readGaps(const std::string &path) {
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error("GAPS-1 cannot read " + path);
  std::vector<GapRow> rows;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (n == 1) {
      if (line != kHeader)
        rowError("GAPS-2", path, 1,
                 "header must be id, kind, figure, target, measured, since (tab-separated)");
      continue;
    }
    if (line.empty())
      continue;
    GapRow g = parseGapRow(line, path, n);
    for (auto &r : rows)
      if (r.id == g.id)
        rowError("GAPS-10", path, n, "id " + g.id + " already listed on line " +
                                         std::to_string(r.line));
    rows.push_back(g);
  }
  return rows;
}

bool Check::passes() const {
  if (!knownOp(op))
    throw std::runtime_error("GAPS-4 check " + id + ": unknown operator '" + op + "'");
  return meets(op, measured, bound);
}

bool worse(const std::string &op, double value, double ceiling) {
  return upperBound(op) ? value > ceiling : value < ceiling;
}

bool GateResult::failed() const {
  return verdict == Verdict::Fail || verdict == Verdict::StaleGap ||
         verdict == Verdict::PastCeiling;
}

GateResult gate(const Check &c, const std::vector<GapRow> &gaps) {
  c.passes(); // an unknown operator is an error before any verdict
  const GapRow *row = nullptr;
  for (auto &g : gaps)
    if (g.id == c.id)
      row = &g;
  if (row && row->kind == RowKind::unbuilt)
    return {Verdict::Fail, where(*row) + " lists " + c.id +
                               " as unbuilt, but its gate ran: remove the row"};
  if (c.arc.arc.empty() || c.arc.written)
    return gateWritten(c, row);
  return gateLeftOut(c, row);
}

const char *verdictName(Verdict v) {
  switch (v) {
  case Verdict::Pass: return "PASS";
  case Verdict::Fail: return "FAIL";
  case Verdict::Gap: return "GAP";
  case Verdict::StaleGap: return "FAIL(met: remove its GAPS.tsv row)";
  case Verdict::PastCeiling: return "FAIL(past its GAPS.tsv ceiling)";
  case Verdict::Excluded: return "EXCLUDED";
  case Verdict::NotRun: return "NOT-RUN";
  }
  return "?";
}

std::string renderByKind(const std::vector<GapRow> &rows) {
  std::ostringstream o;
  std::map<RowKind, size_t> count;
  for (auto &r : rows)
    ++count[r.kind];
  o << "GAPS.tsv: " << rows.size() << " row(s): " << count[RowKind::figure] << " figure, "
    << count[RowKind::excluded] << " excluded, " << count[RowKind::unbuilt] << " unbuilt\n";
  for (RowKind k : {RowKind::figure, RowKind::excluded, RowKind::unbuilt}) {
    o << "== " << rowKindName(k) << " (" << count[k] << ") ==\n";
    for (auto &r : rows)
      if (r.kind == k) {
        o << "  " << r.id;
        if (k != RowKind::unbuilt)
          o << "  [" << r.target << ", measured " << fmt(r.ceiling) << "]";
        o << "\n      " << r.figure << "\n";
      }
  }
  return o.str();
}

} // namespace notch::qa
