#include "gate/Engine.hh"

#include "gate/Admission.hh"
#include "report/Text.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <memory>
#include <set>
#include <sstream>

namespace notch::gate {

bool Case::ok() const {
  if (expectFail && name.rfind("met", 0) == 0)
    return result.verdict == qa::Verdict::StaleGap;
  return result.failed() == expectFail;
}

bool Outcome::ok() const {
  if (!error.empty() || result.failed())
    return false;
  if (result.verdict == qa::Verdict::NotRun)
    return true;
  if (cases.empty())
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

// The limits a gate's cases stand at: its target without a row; with one,
// the row's ceiling (past it fails, inside it holds), the target (met: the
// row must go) and just past the target, where the row holds the figure (a
// Gap, or an Excluded arc) -- save for a figure gate's excluded row, which
// just past its limit no longer excludes the arc: stale, it fails.
std::vector<Limit> limitsOf(const Gate &g, const qa::GapRow *row) {
  if (!row || row->kind == qa::RowKind::unbuilt)
    return {{"past", g.bound, true, true}, {"inside", g.bound, false, false}};
  bool stale = row->kind == qa::RowKind::excluded && g.cls == qa::GateClass::figure;
  return {{"past", row->ceiling, true, true},
          {"inside", row->ceiling, false, false},
          {"met", g.bound, false, true},
          {"limit-past", g.bound, true, stale}};
}

qa::Check checkOf(const Outcome &o, double value) {
  return {o.gate.id, o.gate.figure, value, o.gate.op, o.gate.bound, o.gate.cls, o.arc};
}

// For a check over several items where any one item past the limit fails
// it (the worst must stay under, or the least over): one item placed just
// past the limit, on either side of its reference, while every other item
// stays as measured (inside it: the gate holds), must fail; the same item
// just inside must pass. The item moved is the one farthest from failing:
// the least deviating for a worst-of, the most for a least-of.
void singleItemCases(Outcome &o, const Figure &f, const std::vector<qa::GapRow> &gaps) {
  const Gate &g = o.gate;
  bool anyItemFails = (f.how == qa::Aggregate::max && upper(g.op)) ||
                      (f.how == qa::Aggregate::min && !upper(g.op));
  if (f.counted || !anyItemFails || f.deviations.size() < 2)
    return;
  size_t pick = 0;
  for (size_t i = 1; i < f.deviations.size(); ++i) {
    double a = std::abs(f.deviations[i].at()), b = std::abs(f.deviations[pick].at());
    if (f.how == qa::Aggregate::max ? a < b : a > b)
      pick = i;
  }
  for (auto &lim : limitsOf(g, listedRow(g.id, gaps))) {
    if (lim.prefix == "met" || lim.prefix == "limit-past")
      continue;
    double target = caseTarget(g.op, lim.value, lim.past, false);
    for (double side : {1.0, -1.0}) {
      Figure moved = f;
      qa::Deviation &d = moved.deviations[pick];
      d.value = d.reference + side * target * d.scale;
      Case c;
      c.name = "one-" + lim.prefix + (side > 0 ? "+" : "-");
      c.k = 1;
      c.value = moved.value();
      c.result = qa::gate(checkOf(o, c.value), gaps);
      c.expectFail = lim.expectFail;
      o.cases.push_back(c);
    }
  }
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
      c.result = qa::gate(checkOf(o, c.value), gaps);
      c.expectFail = lim.expectFail;
      o.cases.push_back(c);
    }
  }
  singleItemCases(o, f, gaps);
  // An excluded arc put back into the written library must fail.
  if (!o.arc.arc.empty() && !o.arc.written) {
    Outcome back = o;
    back.arc.written = true;
    Case c;
    c.name = "put-back";
    c.k = 1;
    c.value = o.measured;
    c.result = qa::gate(checkOf(back, o.measured), gaps);
    c.expectFail = true;
    o.cases.push_back(c);
  }
  return "";
}

std::string num(double v) { return report::formatNumber(v); }

std::string arcKey(const Gate &g) {
  return g.cell + " " + g.corner + " " + g.kind + " " + g.arc;
}

// Whether each gate's arc is in what the run wrote: the written Liberty
// file's cell, or the resolution table's `model` column.
class ArcBook {
public:
  bool written(const Gate &g) {
    std::string k = arcKey(g);
    auto f = written_.find(k);
    if (f != written_.end())
      return f->second;
    bool w = false;
    if (!isLibertyArc(g.arc)) {
      w = resolutionAdmitted(g.resolution, g.arc.substr(g.arc.rfind(':') + 1));
    } else {
      const liberty::LibertyLibrary &lib = library(g.writtenLib);
      const liberty::LibertyCell *c = lib.cell(g.cell);
      if (!c)
        throw std::runtime_error("GATE-14 " + g.writtenLib + ": no cell " + g.cell);
      w = arcInCell(*c, g.arc);
    }
    return written_[k] = w;
  }

private:
  const liberty::LibertyLibrary &library(const std::string &path) {
    auto f = libs_.find(path);
    if (f == libs_.end())
      f = libs_.emplace(path, std::make_unique<liberty::LibertyLibrary>(
                                  liberty::readLibertyFile(path)))
              .first;
    return *f->second;
  }
  std::map<std::string, bool> written_;
  std::map<std::string, std::unique_ptr<liberty::LibertyLibrary>> libs_;
};

// The run's excluded table against the misses recomputed here.
void holdExcludedTables(const std::vector<ArcDecision> &decisions, const std::vector<Gate> &gates,
                        std::vector<std::string> &errors) {
  std::map<std::string, std::set<std::string>> recomputed, tables; // table -> "arc gate"
  std::map<std::string, std::string> tableOf;                       // arc key -> table
  for (auto &g : gates)
    if (!g.arc.empty())
      tableOf[arcKey(g)] = g.excludedTable;
  for (auto &d : decisions) {
    std::string t = tableOf[d.cell + " " + d.corner + " " + d.kind + " " + d.arc];
    recomputed[t];
    for (auto &m : d.causes)
      recomputed[t].insert(d.arc + " " + m.gate);
  }
  for (auto &[t, misses] : recomputed) {
    try {
      for (auto &r : readExcluded(t))
        tables[t].insert(r.arc + " " + r.gate);
    } catch (const std::exception &e) {
      errors.push_back("GATE-15 " + std::string(e.what()));
      continue;
    }
    if (tables[t] != misses)
      for (auto &m : misses)
        if (!tables[t].count(m))
          errors.push_back("GATE-16 " + t + ": the run left out " + m +
                           ", but its excluded table does not say so");
    for (auto &m : tables[t])
      if (!misses.count(m))
        errors.push_back("GATE-16 " + t + ": the excluded table names " + m +
                         ", which the gate does not miss on what the run measured");
  }
}

// One written arc of a multi-arc cell moved just past its limit (its first
// accuracy gate's past+ case) while every other gate stands as measured: the
// cell must fail; the same arc just inside, the cell must pass.
void singleArcCases(Report &r) {
  std::map<std::string, std::vector<const Outcome *>> byCell;
  for (auto &o : r.outcomes)
    if (!o.arc.arc.empty() && o.arc.written)
      byCell[o.gate.cell + " " + o.gate.corner + " " + o.gate.kind].push_back(&o);
  for (auto &[cell, os] : byCell) {
    std::set<std::string> arcs;
    for (auto *o : os)
      arcs.insert(o->arc.arc);
    if (arcs.size() < 2)
      continue;
    for (auto &arc : arcs) {
      const Outcome *pick = nullptr;
      for (auto *o : os)
        if (!pick && o->arc.arc == arc && o->gate.cls == qa::GateClass::accuracy)
          pick = o;
      if (!pick)
        continue;
      for (const char *name : {"past+", "inside+", "past", "inside"}) {
        const Case *c = nullptr;
        for (auto &x : pick->cases)
          if (x.name == name)
            c = &x;
        if (!c)
          continue;
        bool othersHold = true;
        for (auto *o : os)
          othersHold = othersHold && (o == pick || !o->result.failed());
        if (!othersHold)
          continue; // the other arcs' failures are reported on their own
        bool cellFails = c->result.failed();
        bool expect = c->expectFail;
        std::string line = cell + ": " + arc + " " + name + " (" + pick->gate.id + " = " +
                           num(c->value) + "), " + std::to_string(arcs.size() - 1) +
                           " other arc(s) as measured: cell " +
                           (cellFails ? "FAILS" : "passes");
        if (cellFails != expect)
          r.errors.push_back("GATE-17 " + line + ", not as expected");
        r.arcCases.push_back(line);
      }
    }
  }
}

} // namespace

Outcome evaluateGate(const Gate &g, const std::vector<qa::GapRow> &gaps,
                     const qa::ArcState &arc) {
  Outcome o;
  o.gate = g;
  o.arc = arc;
  Figure f;
  bool leftOut = !arc.arc.empty() && !arc.written;
  if (leftOut && g.cls == qa::GateClass::check) {
    // A check on an arc the run did not write has nothing to read.
    o.measured = std::nan("");
    o.result = qa::gate(checkOf(o, o.measured), gaps);
    return o;
  }
  try {
    f = evaluate(leftOut ? g.candidate : g.source);
    o.measured = f.value();
  } catch (const std::exception &e) {
    o.error = e.what();
    o.measured = std::nan("");
  }
  o.result = qa::gate(checkOf(o, o.measured), gaps);
  if (o.error.empty() && std::isfinite(o.measured) && o.result.verdict != qa::Verdict::NotRun)
    o.error = casesFor(o, f, gaps);
  return o;
}

Report evaluateAll(const std::vector<Gate> &gates, const std::vector<qa::GapRow> &gaps,
                   const std::vector<std::string> &otherRuns) {
  Report r;
  ArcBook book;
  std::set<std::string> ids;
  std::vector<ArcDecision> decisions;
  try {
    decisions = decideArcs(gates, [&](const Gate &g) { return !book.written(g); });
  } catch (const std::exception &e) {
    r.errors.push_back(e.what());
  }
  std::map<std::string, std::vector<std::string>> causes;
  for (auto &d : decisions)
    for (auto &m : d.causes)
      causes[d.cell + " " + d.corner + " " + d.kind + " " + d.arc].push_back(m.gate);
  holdExcludedTables(decisions, gates, r.errors);
  for (auto &g : gates) {
    if (!ids.insert(g.id).second)
      r.errors.push_back("GATE-10 " + g.where + ": gate " + g.id + " is defined twice");
    qa::ArcState arc;
    arc.arc = g.arc;
    if (!g.arc.empty()) {
      try {
        arc.written = book.written(g);
      } catch (const std::exception &e) {
        r.errors.push_back(e.what());
      }
      for (auto &c : causes[arcKey(g)])
        if (c != g.id)
          arc.otherCauses.push_back(c);
    }
    r.outcomes.push_back(evaluateGate(g, gaps, arc));
  }
  std::set<std::string> other(otherRuns.begin(), otherRuns.end());
  for (auto &row : gaps)
    if (row.kind != qa::RowKind::unbuilt && !ids.count(row.id) && !other.count(row.id))
      r.errors.push_back("GATE-11 " + row.file + " line " + std::to_string(row.line) + ": row " +
                         row.id + " names no gate of this run");
  singleArcCases(r);
  return r;
}

std::string renderReport(const Report &r) {
  std::ostringstream o;
  std::map<qa::Verdict, size_t> count;
  size_t bad = 0;
  for (auto &x : r.outcomes) {
    bad += !x.ok();
    ++count[x.result.verdict];
    // A verdict that holds but whose cases did not behave fails as well.
    o << "GATE "
      << (x.ok() || x.result.failed() ? qa::verdictName(x.result.verdict)
                                      : "FAIL(the gate's own cases)")
      << " " << x.gate.id << ": " << x.gate.figure << " = " << num(x.measured) << " (target "
      << x.gate.op << " " << num(x.gate.bound) << ")";
    if (!x.arc.arc.empty())
      o << " [" << qa::gateClassName(x.gate.cls) << " on " << x.arc.arc
        << (x.arc.written ? ", written" : ", left out") << "]";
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
  for (auto &l : r.arcCases)
    o << "ARC-CASE " << l << "\n";
  for (auto &e : r.errors)
    o << "GATE FAIL " << e << "\n";
  o << "gates: " << r.outcomes.size() - bad << " of " << r.outcomes.size() << " hold ("
    << count[qa::Verdict::Pass] << " pass, " << count[qa::Verdict::Gap] << " figure gap, "
    << count[qa::Verdict::Excluded] << " excluded, " << count[qa::Verdict::NotRun]
    << " not run: arc excluded), " << r.errors.size() << " listing error(s)\n";
  return o.str();
}

std::string listingTsv(const Report &r) {
  std::ostringstream o;
  o << "id\tfigure\tclass\tarc\top\tbound\tmeasured\tverdict\tcase\tk\tcase_value\tcase_verdict"
       "\texpected\tok\n";
  for (auto &x : r.outcomes) {
    std::string arc = x.arc.arc.empty() ? "-" : x.arc.arc + (x.arc.written ? "" : " (left out)");
    std::string head = x.gate.id + "\t" + x.gate.figure + "\t" + qa::gateClassName(x.gate.cls) +
                       "\t" + arc + "\t" + x.gate.op + "\t" + num(x.gate.bound) + "\t" +
                       num(x.measured) + "\t" + qa::verdictName(x.result.verdict);
    if (x.cases.empty())
      o << head << "\t-\t-\t-\t-\t-\t"
        << (!x.error.empty() ? x.error : x.result.note.empty() ? "no" : x.result.note) << "\n";
    for (auto &c : x.cases)
      o << head << '\t' << c.name << '\t' << num(c.k) << '\t' << num(c.value) << '\t'
        << qa::verdictName(c.result.verdict) << '\t' << (c.expectFail ? "fail" : "pass")
        << '\t' << (c.ok() ? "yes" : "NO") << '\n';
  }
  return o.str();
}

} // namespace notch::gate
