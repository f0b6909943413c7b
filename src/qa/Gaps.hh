// The one list of unmet figures (GAPS.tsv: id, figure, target, measured,
// since) and the gate every figure check goes through:
//  - a check that misses fails, unless its id has a row (then it reports);
//  - a check that passes while its row is still listed fails ("remove it").
#pragma once

#include <string>
#include <vector>

namespace notch::qa {

struct GapRow {
  std::string id, figure, target, measured, since;
  int line = 0;
};

std::vector<GapRow> readGaps(const std::string &path); // errors name file+line

struct Check {
  std::string id;
  std::string figure;
  double measured = 0;
  std::string op; // "<=", ">=", "<", ">"
  double bound = 0;
  bool passes() const;
};

enum class Verdict { Pass, Fail, Gap, StaleGap };

Verdict gate(const Check &c, const std::vector<GapRow> &gaps);
const char *verdictName(Verdict v);

// Reads checks "id<TAB>figure<TAB>measured<TAB>op<TAB>bound" (# comments).
std::vector<Check> readChecks(const std::string &path);

} // namespace notch::qa
