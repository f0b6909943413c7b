// The one list of unmet figures (GAPS.tsv: id, figure, target, measured,
// since) and the gate every figure check goes through. A row's `target` is
// "<op> <bound>" and must agree with the check's own; its `measured` column is
// the ceiling, "33.6 ±0.5": the worst value CI accepts, then a noise allowance.
//  - a check without a row passes or fails on its target (nan fails);
//  - a listed check fails when it is nan, when it meets its target (the row
//    is stale: remove it) or when it is worse than the ceiling; otherwise it
//    is a Gap, with a note to tighten the row when it beats the ceiling by
//    more than the allowance.
#pragma once

#include <string>
#include <vector>

namespace notch::qa {

struct GapRow {
  std::string id, figure, target, since, file;
  std::string op;   // parsed from target: "<=", ">=", "<", ">"
  double bound = 0; // parsed from target
  double ceiling = 0, allowance = 0; // parsed from measured: "ceiling ±allowance"
  int line = 0;
};

// Errors (GAPS-n) name the file and line; ids are unique; every ceiling
// misses its own target (a row whose ceiling meets it could never be a gap).
std::vector<GapRow> readGaps(const std::string &path);

struct Check {
  std::string id;
  std::string figure;
  double measured = 0;
  std::string op; // "<=", ">=", "<", ">"
  double bound = 0;
  bool passes() const; // false for nan; throws on an unknown operator
};

enum class Verdict { Pass, Fail, Gap, StaleGap, PastCeiling };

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

} // namespace notch::qa
