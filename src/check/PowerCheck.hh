// internal_power checked by direct runs. Every internal_power group of the
// written Liberty file (read back) is run in its own state: the toggling pin
// is the group's pin, the held pin and its level come from the group's
// `when` ("D" holds D high, "!D" low), at the geometric midpoints of each
// table's index_1 -- transitions the table never saw -- through the very
// bench that wrote it (chr::runPowerBench). The table, interpolated as a
// timer does (liberty::lookup), must agree with the run within
// max(5 % of the run, 1 fJ) (qa::ClassFloors, in library units):
//   class internal_power.<pin>   value = table, reference = run in the state
// and the run in the complementary state (the other group's own run at the
// same midpoint: no extra runs) must differ from the table by more than its
// tolerance, else a finding says the condition makes no difference there:
//   class when_complement.<pin>  value = table, reference = run in !state
#pragma once

#include "check/Checks.hh"

#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace notch::check {

// The held pin and level a `when` names: an expression of one pin
// (liberty::BoolExpr: "D", "!D", "D'", "(!D)") true at exactly one of its
// levels. Throws PWRCHK-1 naming `where` (file and line) for a malformed
// expression, one of more or fewer pins, the toggling pin itself, or a pin
// that is not an input of `cell`.
struct HeldState {
  std::string pin;
  bool high = true;
};
HeldState heldState(const std::string &when, const std::string &toggle,
                    const liberty::LibertyCell &cell, const std::string &where);

// sqrt(x_i x_{i+1}) of each neighbouring pair; throws PWRCHK-2 for a
// breakpoint that is not positive (no geometric midpoint) or not increasing.
std::vector<double> geometricMidpoints(const std::vector<double> &index);

// Direct runs, library energy units, by (toggling pin, held pin, held high,
// library slew). A failed run is absent (its error is reported) and reads
// as NaN.
struct DirectEnergy {
  double rise = 0, fall = 0;
};
using DirectKey = std::tuple<std::string, std::string, bool, double>;
using DirectRuns = std::map<DirectKey, DirectEnergy>;

// What has to run: every (toggle, held pin, level, midpoint) the groups of
// `cell` need, both levels for each. `supply` is the pin whose current the
// bench integrates (the plan's primary power pin): a group related to
// another is one the bench cannot run. Throws PWRCHK-1..4 naming `file` and
// the group's line for a group the bench cannot run.
std::map<std::pair<std::string, std::string>, std::vector<std::pair<bool, double>>>
plannedRuns(const liberty::LibertyCell &cell, const std::string &file,
            const std::string &supply);

// The rows and findings of `cell` against `runs` (pure: no simulator).
// floor: the energy floor in library units; unit: their name.
CheckResult internalPowerRows(const liberty::LibertyCell &cell, const std::string &file,
                              const DirectRuns &runs, double floor, const std::string &unit,
                              const qa::Finding &proto);

CheckResult checkInternalPower(const chr::CellContext &ctx,
                               const liberty::LibertyCell &written,
                               const chr::CellModel &model, const chr::CharOptions &opt);

} // namespace notch::check
