#include "gate/Engine.hh"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace notch::gate {

bool Case::ok() const {
  if (expectFail && name.rfind("met", 0) == 0)
    return result.verdict == qa::Verdict::StaleGap;
  return result.failed() == expectFail;
}

bool Outcome::ok() const {
  if (!error.empty() || result.failed() || cases.empty())
    return false;
  for (auto &c : cases)
    if (!c.ok())
      return false;
  return true;
}

bool Report::ok() const {
  if (!errors.empty())
    return false;
  for (auto &o : outcomes)
    if (!o.ok())
      return false;
  return true;
}

namespace {

const qa::GapRow *listedRow(const std::string &id, const std::vector<qa::GapRow> &gaps) {
  for (auto &g : gaps)
    if (g.id == id)
      return &g;
  return nullptr;
}

bool upper(const std::string &op) { return op == "<=" || op == "<"; }

// The figure just past (or just inside) a limit, for the gate's operator.
double caseTarget(const std::string &op, double limit, bool past, bool counted) {
  if (counted) {
    if (op == "<=") return past ? limit + 1 : limit;
    if (op == "<") return past ? limit : limit - 1;
    if (op == ">=") return past ? limit - 1 : limit;
    return past ? limit : limit + 1; // ">"
  }
  double m = kCaseMargin * (past == upper(op) ? 1 : -1);
  return limit * (1 + m);
}

// The factor k (of the given sign) at which a deviation figure reaches
// `target`: the figure is 0 at k = 0 and grows with |k|, so doubling and
// then bisection find it in a fixed number of steps; NaN if it never does.
double solveFactor(const Figure &f, double sign, double target) {
  double lo = 0, hi = 1;
  for (int i = 0; i < 200 && !(f.perturbed(sign * hi) >= target); ++i) {
    lo = hi;
    hi *= 2;
  }
  if (!(f.perturbed(sign * hi) >= target))
    return std::nan("");
  for (int i = 0; i < 200; ++i) {
    double mid = 0.5 * (lo + hi);
    (f.perturbed(sign * mid) >= target ? hi : lo) = mid;
  }
  return sign * 0.5 * (lo + hi);
}

struct Limit {
  std::string prefix; // past / inside / met
  double value;
  bool past;
  bool expectFail;
};

std::vector<Limit> limitsOf(const Gate &g, const qa::GapRow *row) {
  if (!row)
    return {{"past", g.bound, true, true}, {"inside", g.bound, false, false}};
  return {{"past", row->ceiling, true, true},
          {"inside", row->ceiling, false, false},
          {"met", g.bound, false, true}};
}

std::string casesFor(Outcome &o, const Figure &f, const std::vector<qa::GapRow> &gaps) {
  const Gate &g = o.gate;
  const qa::GapRow *row = listedRow(g.id, gaps);
  for (auto &lim : limitsOf(g, row)) {
    double target = caseTarget(g.op, lim.value, lim.past, f.counted);
    std::vector<double> ks;
    if (f.counted) {
      ks = {target - f.count};
    } else {
      if (!(lim.value > 0))
        return "a relative case needs a positive limit, not " + std::to_string(lim.value);
      ks = {solveFactor(f, 1, target), solveFactor(f, -1, target)};
    }
    for (size_t s = 0; s < ks.size(); ++s) {
      if (!std::isfinite(ks[s]))
        return "no perturbation of its data brings the figure to " + std::to_string(target) +
               ": the gate cannot fail";
      Case c;
      c.name = lim.prefix + (f.counted ? "" : s == 0 ? "+" : "-");
      c.k = ks[s];
      c.value = f.perturbed(c.k);
      c.result = qa::gate({g.id, g.figure, c.value, g.op, g.bound}, gaps);
      c.expectFail = lim.expectFail;
      o.cases.push_back(c);
    }
  }
  return "";
}

std::string num(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

} // namespace

Outcome evaluateGate(const Gate &g, const std::vector<qa::GapRow> &gaps) {
  Outcome o;
  o.gate = g;
  Figure f;
  try {
    f = evaluate(g.source);
    o.measured = f.value();
  } catch (const std::exception &e) {
    o.error = e.what();
    o.measured = std::nan("");
  }
  o.result = qa::gate({g.id, g.figure, o.measured, g.op, g.bound}, gaps);
  if (o.error.empty() && std::isfinite(o.measured))
    o.error = casesFor(o, f, gaps);
  return o;
}

Report evaluateAll(const std::vector<Gate> &gates, const std::vector<qa::GapRow> &gaps) {
  Report r;
  std::set<std::string> ids;
  for (auto &g : gates) {
    if (!ids.insert(g.id).second)
      r.errors.push_back("GATE-10 " + g.where + ": gate " + g.id + " is defined twice");
    r.outcomes.push_back(evaluateGate(g, gaps));
  }
  for (auto &row : gaps)
    if (!ids.count(row.id))
      r.errors.push_back("GATE-11 " + row.file + " line " + std::to_string(row.line) + ": row " +
                         row.id + " names no gate of this run");
  return r;
}

std::string renderReport(const Report &r) {
  std::ostringstream o;
  size_t bad = 0;
  for (auto &x : r.outcomes) {
    bad += !x.ok();
    // A verdict that holds but whose cases did not behave fails as well.
    o << "GATE "
      << (x.ok() || x.result.failed() ? qa::verdictName(x.result.verdict)
                                      : "FAIL(the gate's own cases)")
      << " "
      << x.gate.id << ": " << x.gate.figure << " = " << num(x.measured) << " (target "
      << x.gate.op << " " << num(x.gate.bound) << ")";
    if (!x.result.note.empty())
      o << " -- " << x.result.note;
    o << "\n  cases:";
    for (auto &c : x.cases)
      o << " " << c.name << " " << num(c.value) << " " << qa::verdictName(c.result.verdict)
        << (c.ok() ? "" : " (NOT AS EXPECTED)") << ";";
    if (!x.error.empty())
      o << " error: " << x.error;
    o << "\n";
  }
  for (auto &e : r.errors)
    o << "GATE FAIL " << e << "\n";
  o << "gates: " << r.outcomes.size() - bad << " of " << r.outcomes.size() << " hold, "
    << r.errors.size() << " listing error(s)\n";
  return o.str();
}

std::string listingTsv(const Report &r) {
  std::ostringstream o;
  o << "id\tfigure\top\tbound\tmeasured\tverdict\tcase\tk\tcase_value\tcase_verdict"
       "\texpected\tok\n";
  for (auto &x : r.outcomes) {
    std::string head = x.gate.id + "\t" + x.gate.figure + "\t" + x.gate.op + "\t" +
                       num(x.gate.bound) + "\t" + num(x.measured) + "\t" +
                       qa::verdictName(x.result.verdict);
    if (x.cases.empty())
      o << head << "\t-\t-\t-\t-\t-\t" << (x.error.empty() ? "no" : x.error) << "\n";
    for (auto &c : x.cases)
      o << head << '\t' << c.name << '\t' << num(c.k) << '\t' << num(c.value) << '\t'
        << qa::verdictName(c.result.verdict) << '\t' << (c.expectFail ? "fail" : "pass")
        << '\t' << (c.ok() ? "yes" : "NO") << '\n';
  }
  return o.str();
}

} // namespace notch::gate
