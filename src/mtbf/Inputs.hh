// What the MTBF report reads from a run's files (out/cells/<stem>.*): each D
// edge's resolution row, and the flop's clock-to-Q, the next flop's setup
// and its D capacitance from the written Liberty -- or, for an arc the
// written file left out (GAPS.tsv lists it), from the candidate library
// beside it, which the report then says.
#pragma once

#include "mtbf/Report.hh"

#include <string>

namespace notch::mtbf {

// The stated operating point of the chain (s): the clock's transition, and
// the data transition the next flop's setup is read at. The load on the
// first flop's Q is the next flop's D capacitance.
struct ChainPoint {
  double clockTransition = 0, dataTransition = 0;
};

// out/cells/sky130_fd_sc_hd__<cell>__<corner>__<kind>
std::string cellStem(const std::string &outCells, const std::string &library,
                     const std::string &cell, const std::string &corner,
                     const std::string &kind);

// `first` feeding `second` (both stems): the first's windows (or why there
// are none: a D edge whose resolution model is excluded), clock-to-Q and
// the second's setup. Errors name the file (and line) they come from.
ChainFlop readChain(const std::string &firstStem, const std::string &secondStem,
                    const ChainPoint &at);

// Every ordered pair of `cells` (short names) as a two-stage synchronizer at
// each corner, at `rate`, from the files under outCells.
std::vector<PairMtbf> rankPairs(const std::string &outCells, const std::string &library,
                                const std::vector<std::string> &cells,
                                const std::vector<std::string> &corners,
                                const std::string &kind, const Rate &rate, const ChainPoint &at);

} // namespace notch::mtbf
