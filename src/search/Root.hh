// Bracketed root finding on a measured criterion, many searches in
// lock-step so that each round is one batch of ngspice runs. Each run
// returns the criterion's value f (f <= 0 passes; NaN where the run has no
// value, e.g. the flop did not capture, which counts as failing). The next
// offset comes from the values already measured:
//   * two passing points with values: their secant, extrapolated toward the
//     failing end (the passing side is the smooth one);
//   * else, both ends with a value: regula falsi with the Illinois
//     correction (an end kept twice in a row has its value halved; the
//     passing end's only within regula falsi, its measured value staying
//     for the secant);
//   * an estimate from ends whose values are near the criterion gets a pair
//     of points 0.45 * resolution either side of it, so a good estimate
//     closes the bracket in one round; any other, one point;
//   * no estimate after a warm start that landed on one side: a step from
//     the end it moved, doubled each round;
//   * no estimate, an estimate outside the bracket, or three rounds in a row
//     that did not halve the bracket: bisection.
// So the bracket at least halves every fourth round and the search stops at
// the same width as a K-section would. Limits are by count: rounds and width.
#pragma once

#include "search/Bracket.hh"

#include <cmath>
#include <functional>
#include <string>
#include <vector>

namespace notch::search {

struct Sample {
  Outcome outcome = Outcome::Error;
  double f = std::nan(""); // the criterion's value, NaN when the run has none
};

struct RootBracket {
  double good = 0, bad = 0;                     // x passing / failing
  double fGood = std::nan(""), fBad = std::nan(""); // their values (NaN: none)
  double prevGood = std::nan(""), fPrevGood = std::nan(""); // the passing end before
  bool open = true;
  std::string error;
  int rounds = 0;
  int points = 0;    // runs placed in this bracket
  int keptSide = 0;  // +1 good end kept last round, -1 bad end, 0 none (Illinois)
  double goodWeight = 1; // the passing end's Illinois factor in regula falsi
  int slowRounds = 0; // rounds in a row that did not halve the bracket
  // Offsets the first round runs instead of its own (a warm start: around
  // the answer of a neighbouring search); those outside the bracket are
  // dropped.
  std::vector<double> hints;
  // After a warm start whose offsets all fell on one side: the distance
  // from the end they moved at which the next point goes, doubled each
  // round while no estimate exists (until bisection is the larger step).
  double expand = std::nan("");
  double width() const { return std::abs(good - bad); }
};

using SampleEval = std::function<std::vector<Sample>(
    const std::vector<std::pair<size_t, double>> &)>;

struct RootOptions {
  double resolution = 1e-13; // stop when a bracket is this narrow
  int maxRounds = 30;        // and never run more rounds than this
  // An estimate gets a pair straddling it when the ends it comes from have
  // |f| within this (their model is then trusted), one point otherwise.
  double pairWithin = 0.1;
};

// Narrows every bracket until its width <= resolution. The ends are not
// checked here (the caller verifies good passes and bad fails first and
// sets fGood, and fBad where the failing end has a value).
void rootSection(std::vector<RootBracket> &brackets, const SampleEval &eval,
                 const RootOptions &opt);

// The offsets the next round places in one bracket (exposed for tests).
std::vector<double> nextOffsets(const RootBracket &b, const RootOptions &opt);

} // namespace notch::search
