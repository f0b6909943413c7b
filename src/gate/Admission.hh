// Admission: an arc of a cell, corner and view is written into the Liberty
// file only if every accuracy gate on it meets its target and every figure
// gate on it is within twice its limit (qa::excludes). One rule over the
// arcs the gate list names; the gates are evaluated on what the run measured
// (the candidate library and the run's tables), and an arc that misses is
// left out of the per-cell file (and so of the merged one), its values
// staying in the findings and its misses in <stem>.excluded.tsv.
//
// Arcs are named by kind and pin, in Liberty's terms:
//   clock_to_q:<pin>        the pin's rising_edge / falling_edge timing groups
//   setup_hold:<pin>        the pin's setup_* / hold_* timing groups
//   internal_power:<pin>    the pin's internal_power groups
//   resolution:<pin>:<edge> the metastability model of a D edge (the
//                           resolution table's row; `model` says admitted or
//                           excluded, and nothing downstream uses an excluded
//                           one)
#pragma once

#include "gate/Spec.hh"
#include "liberty/LibertyReader.hh"

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace notch::gate {

struct Miss {
  std::string gate, figure, op;
  double bound = 0, measured = 0;
  qa::GateClass cls = qa::GateClass::accuracy;
  std::string cause() const; // the miss in words: figure, value, limit
};

struct ArcDecision {
  std::string cell, corner, kind, arc;
  std::vector<Miss> causes;
  bool admitted() const { return causes.empty(); }
};

// The figure of one gate on the candidate; NaN (with the reason) when it
// cannot be computed.
double candidateFigure(const Gate &g, std::string *error = nullptr);

// Every arc the gates name, for the cells, corners and kinds they cover,
// decided on its accuracy and figure gates' candidate figures. `measured`
// says which arcs the run measured (others are not decided); a gate whose
// figure cannot be computed keeps its arc out, with the reason.
std::vector<ArcDecision> decideArcs(const std::vector<Gate> &gates,
                                    const std::function<bool(const Gate &)> &measured);

// Liberty arcs (every kind but resolution).
bool isLibertyArc(const std::string &arc);
bool arcInCell(const liberty::LibertyCell &cell, const std::string &arc);
// Removes the arc's groups from a cell group; returns how many it removed.
size_t removeArc(liberty::LibertyGroup &cell, const std::string &arc);
// The Liberty arcs a cell holds, by the names above.
std::set<std::string> libertyArcs(const liberty::LibertyCell &cell);

// Resolution arcs: "resolution:D:<edge>" for each row of a resolution table
// (the edges a run measured), and whether a row is admitted.
std::string resolutionArc(const std::string &edge);
bool resolutionAdmitted(const std::string &resolutionTable, const std::string &edge);

// <stem>.excluded.tsv: one row per miss of an excluded arc.
std::string excludedHeader();
std::string excludedRows(const std::vector<ArcDecision> &d);
struct ExcludedRow {
  std::string arc, gate;
  double measured = 0;
};
std::vector<ExcludedRow> readExcluded(const std::string &path);

} // namespace notch::gate
