#include "qa/Gaps.hh"

#include "report/Tsv.hh"
#include "report/Text.hh"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace notch::qa {

namespace {

const std::string kPlusMinus = "\xC2\xB1"; // U+00B1 '±' in UTF-8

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

std::string fmt(double v) {
  std::ostringstream o;
  o << v;
  return o.str();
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
}

GapRow parseGapRow(const std::string &line, const std::string &path, int n) {
  auto c = report::splitTabs(line);
  if (c.size() != 5)
    rowError("GAPS-3", path, n,
             "5 tab-separated columns expected, found " + std::to_string(c.size()));
  GapRow g;
  g.id = c[0];
  g.figure = c[1];
  g.target = c[2];
  g.since = c[4];
  g.file = path;
  g.line = n;
  if (g.id.empty())
    rowError("GAPS-3", path, n, "empty id");
  parseTarget(g, path, n);
  parseCeiling(g, c[3], path, n);
  return g;
}

std::string where(const GapRow &g) { return g.file + " line " + std::to_string(g.line); }

GateResult gateListed(const Check &c, const GapRow &g, bool ok) {
  if (g.op != c.op || g.bound != c.bound)
    return {Verdict::Fail, where(g) + ": the row's target '" + g.target +
                               "' disagrees with the gate's '" + c.op + " " + fmt(c.bound) +
                               "'"};
  if (!std::isfinite(c.measured))
    return {Verdict::Fail, "no measurement (" + fmt(c.measured) + ") for a listed gap"};
  if (ok)
    return {Verdict::StaleGap, "met: remove its GAPS.tsv row (" + where(g) + ")"};
  std::string ceiling = fmt(g.ceiling) + " " + kPlusMinus + fmt(g.allowance);
  if (worse(c.op, c.measured, g.ceiling))
    return {Verdict::PastCeiling, "worse than its ceiling " + ceiling + " (" + where(g) + ")"};
  double edge = upperBound(c.op) ? g.ceiling - g.allowance : g.ceiling + g.allowance;
  if (worse(c.op, edge, c.measured))
    return {Verdict::Gap, "better than its ceiling " + ceiling + " by more than the allowance: " +
                              "tighten the row (" + where(g) + ") to " + fmt(c.measured)};
  return {Verdict::Gap, ""};
}

} // namespace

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
      if (line != "id\tfigure\ttarget\tmeasured\tsince")
        rowError("GAPS-2", path, 1, "header must be id, figure, target, measured, since");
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
  bool ok = c.passes();
  for (auto &g : gaps)
    if (g.id == c.id)
      return gateListed(c, g, ok);
  if (ok)
    return {Verdict::Pass, ""};
  if (!std::isfinite(c.measured))
    return {Verdict::Fail, "no measurement (" + fmt(c.measured) + ")"};
  return {Verdict::Fail, "misses its target " + c.op + " " + fmt(c.bound)};
}

const char *verdictName(Verdict v) {
  switch (v) {
  case Verdict::Pass: return "PASS";
  case Verdict::Fail: return "FAIL";
  case Verdict::Gap: return "GAP";
  case Verdict::StaleGap: return "FAIL(met: remove its GAPS.tsv row)";
  case Verdict::PastCeiling: return "FAIL(past its GAPS.tsv ceiling)";
  }
  return "?";
}

} // namespace notch::qa
