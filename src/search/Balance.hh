// The balance search of the metastability bench: the D-to-CLK offset at
// which a flop stops capturing, bracketed down to a width far below any
// delay's resolution (0.1 fs and finer). Each run of a capture measures
// clock-to-Q, and near the balance clock-to-Q follows the resolution model
//   tcq = t0 - tau * ln|x - b|                                   (1)
// (b the balance), so every capturing run says how far it stood from b.
// Each round places its points around the b that (1) gives from the runs so
// far, not evenly across the bracket:
//   * with t0 and tau known (a second pass at a smaller step, from the
//     first pass's fit): b from the capturing run nearest the bracket;
//   * else, from the three capturing runs nearest the bracket, solving (1)
//     for b with t0 and tau unknown (the ratio of their delay differences),
//     when that model gives the fourth nearest run's delay within 2 % of
//     its tau (else the runs stand outside (1)'s region);
//   * else, or when the model's round narrowed the bracket less than an
//     even K-section would have (outside (1)'s region), an even K-section.
// Around a prediction b the points stand at b +- a, b +- a/10, ... with
// a = eps * |b - good|; eps starts at opt.spread and then follows the last
// prediction's measured error. The bracket itself is kept exactly as the
// K-section keeps it (the last passing and first failing point), so the
// search can only stop at the same width, limited by count: rounds and width.
#pragma once

#include "search/Bracket.hh"

#include <cmath>
#include <functional>
#include <string>
#include <vector>

namespace notch::search {

struct DelaySample {
  Outcome outcome = Outcome::Error;
  double delay = std::nan(""); // clock-to-Q of a capturing run, NaN else
};

using DelayEval = std::function<std::vector<DelaySample>(
    const std::vector<std::pair<size_t, double>> &)>;

// Model (1) when already known for a search (t0 in s, tau in s).
struct LogModel {
  double t0 = std::nan(""), tau = std::nan("");
  bool known() const { return std::isfinite(t0) && std::isfinite(tau) && tau > 0; }
};

// One placed point of a round, for the step log.
struct BalanceStep {
  size_t search = 0;
  int round = 0;
  double x = 0;
  DelaySample sample;
  double predicted = std::nan(""); // the model's balance the round placed around
  const char *placement = "";      // "known model", "three runs", "even"
};

struct BalanceOptions {
  KSectionOptions section; // points per round, workers, resolution, max rounds
  double spread = 0.1;     // eps of the first model round
};

struct BalanceSearch {
  Bracket bracket;
  LogModel model;                     // known t0, tau, or none
  std::vector<std::pair<double, double>> seen; // capturing runs (x, delay) so far
};

// b from (1) for one search, NaN when the runs so far do not give one
// strictly inside its bracket.
double predictBalance(const BalanceSearch &s, const char **how = nullptr);

// Narrows every bracket until its width <= resolution; returns each placed
// point. The ends are not run here (the caller checks them and puts their
// capturing delays in `seen`).
std::vector<BalanceStep> logSection(std::vector<BalanceSearch> &searches,
                                    const DelayEval &eval, const BalanceOptions &opt);

} // namespace notch::search
