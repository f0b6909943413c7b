// Evaluates every gate of the spec on the sample's result files, through
// GAPS.tsv, and shows that each can fail: for every gate, perturbations of
// its own data (gate/Source.hh) that land just past its limit must fail and
// ones just inside must pass -- on both sides of the reference (every
// deviation scaled by +k and by -k) for error figures, by one row for
// counts. For a gate with a GAPS.tsv row the limit is the row's ceiling, and
// meeting the target must fail too (the row must then go).
//
// Gates on arcs (gate/Admission.hh) are judged where the arc stands: on the
// written library when the run wrote the arc, else on the candidate the run
// measured, where a gate whose miss excluded the arc needs an `excluded` row
// and the arc put back into the written library must fail. An arc left out
// is held to the run's own <stem>.excluded.tsv, and for each cell with two
// or more written arcs, one arc moved just past its limit while the others
// stand as measured must fail the cell.
#pragma once

#include "gate/Source.hh"
#include "gate/Spec.hh"
#include "qa/Gaps.hh"

#include <string>
#include <vector>

namespace notch::gate {

struct Case {
  std::string name;        // past+, inside-, met+, past, put-back, ...
  double k = 0;            // the perturbation (a factor, or rows for a count)
  double value = 0;        // the figure it gives
  qa::GateResult result;   // what the gate says of it
  bool expectFail = false;
  bool ok() const;         // the gate said what the case expects
};

struct Outcome {
  Gate gate;
  double measured = 0;
  qa::ArcState arc;
  qa::GateResult result;
  std::vector<Case> cases;
  std::string error; // the figure could not be computed or perturbed
  bool ok() const;   // passes (or is a listed gap, excluded, not run) and every case behaved
};

// Relative distance of "just past" and "just inside" from a limit.
constexpr double kCaseMargin = 1e-3;

Outcome evaluateGate(const Gate &g, const std::vector<qa::GapRow> &gaps,
                     const qa::ArcState &arc = {});

// Every gate of `gates` on `sample`; list rows that name no gate are errors,
// except unbuilt rows (items: check/Items.hh) and rows naming a gate in
// `otherRuns` (the same spec under another constraint grid).
struct Report {
  std::vector<Outcome> outcomes;
  std::vector<std::string> arcCases; // one arc past among written ones
  std::vector<std::string> errors;
  bool ok() const;
};
Report evaluateAll(const std::vector<Gate> &gates, const std::vector<qa::GapRow> &gaps,
                   const std::vector<std::string> &otherRuns = {});

// One line per gate and one per case, as printed and as the listing file.
std::string renderReport(const Report &r);
std::string listingTsv(const Report &r);

} // namespace notch::gate
