// The gate list as a committed file (spec/gates.tsv): one row per figure,
// with the netlist kind it applies to, the arc it is on (or "-"), its class
// (accuracy, figure or check: qa/Gaps.hh), the figure's words, where it is
// recomputed from (see gate/Source.hh) and its limit. Rows hold placeholders
// expanded over the sample's cells, corners and kinds -- {cell} (dfxtp_1),
// {full} (sky130_fd_sc_hd__dfxtp_1), {corner}, {kind}, {stem}
// ({full}__{corner}__{kind}), {out} (the output folder), {celldir} (the
// folder of the per-cell files, {out}/cells unless told), {grid} (the
// constraint grid: first or full) -- and, where they
// appear, over {edge} (rise, fall) and {region} (deep, inside, shallow).
// {lib} is the Liberty file a gate on an arc reads: the written file
// ({celldir}/{stem}.lib) when the arc is in it, else the candidate the run
// measured ({celldir}/candidate/{stem}.lib), which holds every arc.
#pragma once

#include "qa/Gaps.hh"

#include <string>
#include <vector>

namespace notch::gate {

struct GateSpec {
  std::string id, kind, arc, cls, figure, source, op;
  double bound = 0;
  std::string file;
  int line = 0;
};

// Errors name the file and line (GATE-1..4).
std::vector<GateSpec> readSpec(const std::string &path);

struct Sample {
  std::vector<std::string> cells, corners, kinds;
  std::string out;
  std::string cellDir; // empty: out + "/cells"
  std::string cellFolder() const { return cellDir.empty() ? out + "/cells" : cellDir; }
  std::string grid = "full"; // the constraint grid the run used
  std::string library = "sky130_fd_sc_hd";
};

// One concrete gate: placeholders filled, source split into words.
struct Gate {
  std::string id, figure, op;
  double bound = 0;
  qa::GateClass cls = qa::GateClass::check;
  std::string arc;                     // "" on no arc
  std::vector<std::string> source;     // {lib}: the written file
  std::vector<std::string> candidate;  // {lib}: the candidate (same when no {lib})
  std::string cell, corner, kind;      // full cell name
  std::string writtenLib, candidateLib, resolution, excludedTable;
  std::string where; // spec file and line it came from
};

// The placeholders' values for one cell, corner and kind.
std::string stemOf(const Sample &s, const std::string &cell, const std::string &corner,
                   const std::string &kind);
std::string candidateLibrary(const Sample &s, const std::string &cell,
                             const std::string &corner, const std::string &kind);

std::vector<Gate> expand(const std::vector<GateSpec> &spec, const Sample &sample);

// The ids the spec gives under every constraint grid: a list row may name a
// gate of another grid's run (make's full grids) without being an orphan.
std::vector<std::string> idsUnderEveryGrid(const std::vector<GateSpec> &spec, Sample sample);

} // namespace notch::gate
