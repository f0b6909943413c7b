// Bracketed root finding on a pass/fail criterion, many searches in
// lock-step so that each round is one batch of ngspice runs. Each round
// places K points inside every open bracket (K-section), so a bracket
// shrinks by K+1 per model load. Limits are by count: rounds and width.
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace notch::search {

enum class Outcome { Pass, Fail, Error };

struct Bracket {
  double good = 0; // x where the criterion passes
  double bad = 0;  // x where it fails
  bool open = true;
  std::string error; // set when a point errored: the search stops there
  int rounds = 0;
  double width() const { return good > bad ? good - bad : bad - good; }
};

// evaluate(queries) -> outcomes, queries as (search index, x).
using BatchEval = std::function<std::vector<Outcome>(
    const std::vector<std::pair<size_t, double>> &)>;

struct KSectionOptions {
  // Points a round places in each open bracket: at least pointsPerRound,
  // and as many as the workers shared among the open brackets, so a round
  // keeps every worker busy. (A count, so a given worker count always runs
  // the same points.)
  int pointsPerRound = 4;
  int workers = 0;
  double resolution = 1e-13; // stop when a bracket is this narrow
  int maxRounds = 20;        // and never run more rounds than this
};

// Narrows every bracket until its width <= resolution. The ends are not
// checked here (the caller verifies good passes and bad fails first).
void kSection(std::vector<Bracket> &brackets, const BatchEval &eval,
              const KSectionOptions &opt);

// The points a K-section round places in this bracket: k, evenly.
std::vector<double> evenPoints(const Bracket &b, int k);

// Points each open bracket gets in a round: opt.pointsPerRound, or the
// workers shared among the open brackets if more.
int pointsPerBracket(const KSectionOptions &opt, int open);

// One round's outcomes applied to a bracket: xs ordered from its good end
// to its bad end; the last passing point before the first failing one and
// that failing one become its ends; an error closes it with the message.
void narrow(Bracket &b, const std::vector<double> &xs, const std::vector<Outcome> &out);

// Closes brackets at the resolution; the round limit's message on those
// still wider. Returns the number still open.
int closeNarrow(std::vector<Bracket *> &brackets, double resolution);

} // namespace notch::search
