// Whole timed paths: what OpenSTA computes on a NOTCH library for the
// two-stage synchronizer against the same circuit at transistor level
// (templates/path_sync2.sp). OpenSTA's numbers come from tcl/sta_path.tcl as
// "NOTCH-PATH <name> <value>" lines; the clock transition and output load it
// was given are read from the same report, so both sides see one stimulus.
#pragma once

#include "char/Context.hh"
#include "qa/Deviation.hh"

#include <map>
#include <string>
#include <vector>

namespace notch::chr {

struct PathValue {
  std::string name;       // d_rise (FF1 CLK->Q at FF2/D), q_fall_tr, ...
  double sta = 0;         // s
  double spice = 0;       // s
  double tolerance = 0;   // s, max(relTol * |spice|, absTol)
  bool transition = false;
  double ratio() const;   // |sta - spice| / tolerance
};

struct PathOptions {
  double relTol = 0.10; // whole timed paths: 10 %
  double absTol = 2e-12;
};

struct PathResult {
  std::vector<PathValue> values;
  std::vector<std::string> errors;
  spice::RunStats stats;
};

// "NOTCH-PATH name value" lines of an STA log; anything else is ignored.
// A malformed NOTCH-PATH line is an error naming the file and line.
std::map<std::string, double> readStaPathReport(const std::string &file);

PathResult checkSync2Path(const CellContext &ctx, const std::map<std::string, double> &sta,
                          const PathOptions &opt = {});

// notch path: runs the check for one cell, corner and netlist kind and
// writes <stem>.path.tsv (one row per value) and <stem>.path_figures.tsv
// (worst ratio per class). Returns 0 when every value was measured.
struct CharOptions;
int pathCheck(const CharOptions &opt, const std::string &staReport);

// OpenSTA against ngspice, in units of the tolerance, of one class
// ("arrival" or "transition"); a figure <= 1 passes.
std::vector<qa::Deviation> pathDeviations(const std::vector<PathValue> &values,
                                          const std::string &cls);

std::string pathHeader();
std::string pathRows(const CellContext &ctx, const PathResult &r);

} // namespace notch::chr
