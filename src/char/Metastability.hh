// Metastability of a rising-edge flop, per D edge:
//  1. balance point: K-section of the D-to-CLK offset between "captures"
//     and "keeps the old value", both edges in lock-step, down to
//     `resolution` (default 1e-19 s, well under the 0.1 fs the mission asks);
//  2. sweep of clock-to-Q against |offset - balance| (log-spaced, capture
//     side), fit tcq = t0 - tau ln|delta| over the log-linear window
//     (fit::WindowRule), held-out points predicted within 5 % or 2 ps;
//  3. tau from the master-latch divergence of the tightest pair (+-0.1 fs);
//  4. RC/(A-1) from the latch's two-node admittance at its metastable point
//     (reported only);
//  5. the whole of 1-3 again at half the maximum step: accepted only if the
//     fitted tau moves by less than 1 %.
// Transient reltol and maximum step are tightened (1e-5, 1 ps).
#pragma once

#include "char/Context.hh"
#include "fit/TauFit.hh"

#include <string>
#include <vector>

namespace notch::chr {

struct EdgeResolution {
  std::string edge;           // "rise" / "fall" (D edge)
  double balance = 0;         // s, D edge after CLK at the balance point
  double bracket = 0;         // s, final balance bracket width
  std::vector<double> delta, tcq; // the sweep (capture side)
  fit::LogLinearFit fit;
  fit::HoldOutResult heldOut;
  fit::DivergenceFit latch;
  double tw = 0;              // s, one-sided window (fit::metastabilityWindow)
  double tRef = 0;            // s, tcq at the largest delta of the sweep
  double tauHalfStep = 0;     // s, fitted tau with half the maximum step
  double halfStepChange = 0;  // |tau(h/2) - tau(h)| / tau(h)
  double agreement = 0;       // (tau_fit - tau_latch) / tau_latch
  std::vector<std::string> errors;
};

struct LatchOperatingPoint {
  double vm0 = 0, vm1 = 0, gm0 = 0; // V, V, S
  double tauRc = 0;                 // s, RC/(A-1) (two-node form)
  std::string error;
};

struct MetaResult {
  std::vector<EdgeResolution> edges;
  LatchOperatingPoint op;
  std::vector<std::string> errors;
  spice::RunStats stats;
};

struct MetaOptions {
  double maxStep = 1e-12;
  std::string reltol = "1e-5";
  double resolution = 1e-19;
  int pointsPerRound = 15;
  int maxRounds = 12;
  double sweepMin = 1e-16, sweepMax = 1e-10;
  int pointsPerDecade = 4;
  fit::LogBase logBase = fit::LogBase::natural; // log10: planted fault only
  bool halfStep = true; // step 5; off only for a planted-fault run
};

// Master-latch node names of a cell (cells/latch_nodes.tsv).
std::pair<std::string, std::string> latchNodes(const std::string &table,
                                               const std::string &cell);

MetaResult characterizeMetastability(const CellContext &ctx, const MetaOptions &opt);

// Resolution table: one row per D edge.
std::string resolutionHeader();
std::string resolutionRows(const CellContext &ctx, const MetaResult &m);

} // namespace notch::chr
