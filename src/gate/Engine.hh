// Evaluates every gate of the spec on the sample's result files, through
// GAPS.tsv, and shows that each can fail: for every gate, perturbations of
// its own data (gate/Source.hh) that land just past its limit must fail and
// ones just inside must pass -- on both sides of the reference (every
// deviation scaled by +k and by -k) for error figures, by one row for
// counts. For a gate listed in GAPS.tsv the limit is the row's ceiling, and
// meeting the target must fail too (the row must then go).
#pragma once

#include "gate/Source.hh"
#include "gate/Spec.hh"
#include "qa/Gaps.hh"

#include <string>
#include <vector>

namespace notch::gate {

struct Case {
  std::string name;        // past+, inside-, met+, past, ...
  double k = 0;            // the perturbation (a factor, or rows for a count)
  double value = 0;        // the figure it gives
  qa::GateResult result;   // what the gate says of it
  bool expectFail = false;
  bool ok() const;         // the gate said what the case expects
};

struct Outcome {
  Gate gate;
  double measured = 0;
  qa::GateResult result;
  std::vector<Case> cases;
  std::string error; // the figure could not be computed or perturbed
  bool ok() const;   // passes (or is a listed gap) and every case behaved
};

// Relative distance of "just past" and "just inside" from a limit.
constexpr double kCaseMargin = 1e-3;

Outcome evaluateGate(const Gate &g, const std::vector<qa::GapRow> &gaps);

// Every gate of `spec` on `sample`; GAPS rows that name no gate are errors.
struct Report {
  std::vector<Outcome> outcomes;
  std::vector<std::string> errors;
  bool ok() const;
};
Report evaluateAll(const std::vector<Gate> &gates, const std::vector<qa::GapRow> &gaps);

// One line per gate and one per case, as printed and as the listing file.
std::string renderReport(const Report &r);
std::string listingTsv(const Report &r);

} // namespace notch::gate
