// The one list (GAPS.tsv: id, kind, figure, target, measured, since) and the
// verdict every gate goes through. Three kinds of row:
//  - figure:   a measured figure that is not an accuracy gate and misses its
//              target. `target` is "<op> <bound>" (the gate's own), `measured`
//              the ceiling "9.93 ±0.2": the worst value CI accepts, then a
//              noise allowance. A wider bound needs a measured reason and is
//              at most twice the limit: a ceiling past twice it is refused
//              when the list is read.
//  - excluded: an arc left out of the written library by admission, named by
//              the gate whose miss excluded it; target and measured as for a
//              figure (measured: the error that excluded it).
//  - unbuilt:  an item of the specification not built yet (spec/items.tsv);
//              target and measured are "-".
// Verdicts:
//  - a gate on no arc, or on an arc the run wrote: an accuracy gate passes or
//    fails on its target and is never a row; any other gate may have a figure
//    row (a Gap between target and ceiling; worse or nan fails; met fails
//    until the row goes);
//  - a gate on an arc the run left out: if its own miss excluded the arc it
//    needs an excluded row (Excluded within the ceiling; worse, nan or met
//    fail); if another gate excluded it, it was not run (NotRun: neither a
//    pass nor a failure); an arc left out that no gate excludes fails.
#pragma once

#include <string>
#include <vector>

namespace notch::qa {

enum class RowKind { figure, excluded, unbuilt };

struct GapRow {
  std::string id, figure, target, since, file;
  RowKind kind = RowKind::figure;
  std::string op;   // parsed from target: "<=", ">=", "<", ">"
  double bound = 0; // parsed from target
  double ceiling = 0, allowance = 0; // parsed from measured: "ceiling ±allowance"
  int line = 0;
};

// Errors (GAPS-n) name the file and line; ids are unique; every ceiling
// misses its own target (a row whose ceiling meets it could never be a gap)
// and a figure row's ceiling is within twice its limit.
std::vector<GapRow> readGaps(const std::string &path);

const char *rowKindName(RowKind k);

// How a gate takes part in admission (gate/Admission.hh):
//  accuracy: the arc is written only if the gate meets its target;
//  figure:   a figure gate: the arc is written only if the figure is within
//            twice its limit, and a miss within that is a figure row;
//  check:    no part in admission (checks on no arc, planted faults, ...).
enum class GateClass { accuracy, figure, check };
GateClass gateClass(const std::string &name); // throws GAPS-13 on an unknown name
const char *gateClassName(GateClass c);

// true when a value of this class keeps its arc out of the written library.
bool excludes(GateClass cls, const std::string &op, double bound, double value);

// Where the gate's arc stands in what the run wrote.
struct ArcState {
  std::string arc;          // empty: the gate is on no arc
  bool written = true;      // the arc is in the written library (or admitted)
  std::vector<std::string> otherCauses; // other gates whose miss excluded it
};

struct Check {
  std::string id;
  std::string figure;
  double measured = 0;
  std::string op; // "<=", ">=", "<", ">"
  double bound = 0;
  GateClass cls = GateClass::check;
  ArcState arc;
  bool passes() const; // false for nan; throws on an unknown operator
};

enum class Verdict { Pass, Fail, Gap, StaleGap, PastCeiling, Excluded, NotRun };

struct GateResult {
  Verdict verdict = Verdict::Fail;
  std::string note;
  bool failed() const; // Fail, StaleGap, PastCeiling
};

GateResult gate(const Check &c, const std::vector<GapRow> &gaps);
const char *verdictName(Verdict v);

// true when `value` is worse than `ceiling` for this operator (the direction a
// figure must not move); throws on an unknown operator.
bool worse(const std::string &op, double value, double ceiling);

// The list grouped by kind, with a count per kind (CI prints it).
std::string renderByKind(const std::vector<GapRow> &rows);

} // namespace notch::qa
