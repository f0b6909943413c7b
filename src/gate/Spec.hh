// The CI gate list as a committed file (tests/ci/gates.tsv): one row per
// figure, with the netlist kind it applies to, the figure's words, where it
// is recomputed from (see gate/Source.hh) and its limit. Rows hold
// placeholders expanded over the sample's cells, corners and kinds --
// {cell} (dfxtp_1), {full} (sky130_fd_sc_hd__dfxtp_1), {corner}, {kind},
// {stem} ({full}__{corner}__{kind}), {out} (the output folder) -- and, where
// they appear, over {edge} (rise, fall) and {region} (deep, inside,
// shallow).
#pragma once

#include <string>
#include <vector>

namespace notch::gate {

struct GateSpec {
  std::string id, kind, figure, source, op;
  double bound = 0;
  std::string file;
  int line = 0;
};

// Errors name the file and line (GATE-1..4).
std::vector<GateSpec> readSpec(const std::string &path);

struct Sample {
  std::vector<std::string> cells, corners, kinds;
  std::string out;
  std::string library = "sky130_fd_sc_hd";
};

// One concrete gate: placeholders filled, source split into words.
struct Gate {
  std::string id, figure, op;
  double bound = 0;
  std::vector<std::string> source;
  std::string where; // spec file and line it came from
};

std::vector<Gate> expand(const std::vector<GateSpec> &spec, const Sample &sample);

} // namespace notch::gate
