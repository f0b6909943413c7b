// The independent checks of one cell, corner and netlist kind. They run
// after the Liberty file is written and read it back, so what they hold to
// its tolerance is the file a timer reads, writer and units included. Each
// runs its own decks on the shared worker pool, side by side with the
// others; rows go to <stem>.check.tsv, findings join the cell's, and any
// error makes the run exit non-zero.
#pragma once

#include "char/Characterize.hh"
#include "char/LibertyBuild.hh"
#include "check/CheckRows.hh"
#include "qa/Findings.hh"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace notch::check {

struct CheckResult {
  std::vector<CheckRow> rows;
  std::vector<qa::Finding> findings;
  std::vector<std::string> errors; // each printed at once via ctx.failure
  spice::RunStats stats;
  std::map<std::string, std::string> files; // "<suffix>" -> text, as <stem>.<suffix>
};

using CheckFn = std::function<CheckResult(const chr::CellContext &ctx,
                                          const liberty::LibertyCell &written,
                                          const chr::CellModel &model,
                                          const chr::CharOptions &opt)>;

struct CheckEntry {
  const char *name; // progress and error label
  const char *step; // the characterization step whose entries it checks
  CheckFn run;
};

} // namespace notch::check
