// TauFit: metastability resolution fits.  Pure functions, no simulator.
//
// Model.  Near the balance offset b of a flip-flop (the D-to-CLK offset at
// which the captured value flips), with delta = offset - b,
//
//     tcq(delta) = t0 - tau * ln|delta|                                (1)
//
// holds over a "log-linear region" of |delta|: below it numerical noise of
// the simulator (or the resolution of the balance search) dominates, above
// it the flop leaves metastability before the exponential regime starts and
// tcq saturates to the nominal clock-to-Q.  Offsets and times in seconds.
//
// Three independent estimates of tau:
//   1. fitLogLinear(): least squares of (1) over a window chosen by a stated
//      rule (WindowRule below).
//   2. tauFromLatchDivergence(): from two simulations bracketing the balance
//      point as tightly as possible (delta = +d and -d), the master-latch
//      difference D(t) = [V(M0)-V(M1)]_{+d} - [V(M0)-V(M1)]_{-d}.  The
//      metastable trajectory (the common part of both runs) cancels, so
//      ln|D| is straight once the decaying modes have died and until the
//      large-signal regime, with slope 1/tau:
//          tau2 = (tx - ty) / ln(Vx / Vy)
//      with Vy < Vx two levels of |D| and ty, tx their first crossings.
//   3. Operating point: tauFromOperatingPoint(C, G) = C / (-G) for a
//      one-node negative conductance, tauFromTwoNode(G, C) for the 2x2
//      admittance of the two latch nodes (the generalised RC/(A-1): for a
//      symmetric latch with per-node C, output conductance g = 1/R and
//      transconductance gm = A g it equals R C / (A - 1)), and
//      tauFromPoles() for the positive real pole of a pole-zero analysis at
//      the metastable operating point.  Reported only, never a pass mark.
//
// Metastability window TW (used by MTBF).  Data edges arrive uniformly in
// time; a capture whose Q transition is later than t (measured from the
// capturing CLK edge's vth_in crossing, the same reference as tcq) happens
// iff |delta| < delta(t) = exp((t0 - t) / tau) on the capture side.  With
// data toggle rate FD and clock rate FC the rate of such events is
//     R(t) = FD * FC * TW * exp(-(t - tRef) / tau),
//     TW   = sides * exp((t0 - tRef) / tau)       = sides * delta(tRef),
// i.e. TW is the width of the offset window whose clock-to-Q exceeds the
// reference tRef (normally the nominal clock-to-Q), and with the resolution
// time tr = t - tRef (from the period, setup and clock-to-Q)
//     MTBF = exp(tr / tau) / (TW * FC * FD).
// sides = 1 counts the capture side only: on sky130 dfxtp_1 the metastable
// master holds Q at the old value, so runs on the losing side never move Q
// and produce no late transition.  sides = 2 gives the symmetric textbook
// convention.  For a cell, average TW over the D rising and D falling fits.
#pragma once

#include <Eigen/Dense>

#include <complex>
#include <cstddef>
#include <functional>
#include <limits>
#include <vector>

namespace notch::fit {

// The abscissa of model (1), ln|delta|, and its inverse: the one place the
// fit, its predictions and TW take the logarithm (a planted log10 here must
// move tau by ln 10 and be caught by the latch cross-check: tests/faults).
double lnOffset(double absDelta);
double offsetOfLn(double y);

// Rule choosing the log-linear region.
//  - Points with non-finite tcq or delta == 0 are ignored; the rest are sorted
//    by |delta| ascending (both signs of delta may be given; the fit is in
//    |delta|, one t0 -- callers normally pass the capture side only).
//  - Seed: the minPoints points with the smallest |delta|.  If the seed fit
//    violates the residual bound, the smallest point is dropped and the seed
//    moves up by one, until a seed passes (points dropped this way are
//    reported in `skippedLow`).
//  - Grow: add the next larger |delta| while the least-squares fit over the
//    whole window keeps every |residual| <= bound; stop at the first point
//    that breaks it (the window is contiguous in |delta|).
//  - bound = max(maxResidualFrac * |tau of the fit being tested|,
//                maxResidualAbs).
struct WindowRule {
  std::size_t minPoints = 4;
  double maxResidualFrac = 0.01;  // 1 % of tau
  double maxResidualAbs = 0.0;    // seconds; floor for the bound
};

struct LogLinearFit {
  bool ok = false;
  double t0 = std::numeric_limits<double>::quiet_NaN();
  double tau = std::numeric_limits<double>::quiet_NaN();
  double dmin = 0.0, dmax = 0.0;  // |delta| range of the window
  std::size_t nUsed = 0;
  std::size_t skippedLow = 0;        // seed points dropped at small |delta|
  std::vector<std::size_t> indices;  // indices (into the input) in the window
  std::vector<double> residuals;     // tcq - model, same order as indices
  double rms = std::numeric_limits<double>::quiet_NaN();
  double maxAbsResidual = std::numeric_limits<double>::quiet_NaN();
  double bound = std::numeric_limits<double>::quiet_NaN();
};

// Plain least squares of (1) over the given points (no window search).
LogLinearFit fitLogLinearAll(const std::vector<double>& delta,
                             const std::vector<double>& tcq);

// Least squares of (1) over the window chosen by `rule`.
LogLinearFit fitLogLinear(const std::vector<double>& delta,
                          const std::vector<double>& tcq,
                          const WindowRule& rule = {});

// Model (1) at offset delta (sign ignored).
double predict(const LogLinearFit& fit, double delta);

// ---- held-out offsets ----------------------------------------------------

// Where an offset the fit never saw lies against the fit's window: deeper
// toward balance (deep, where MTBF leans on the model), inside it (between
// fit points), above it by at most `shallowDecades` (shallow), or further
// out, where tcq bends toward the nominal clock-to-Q and model (1) claims
// nothing (beyond).
enum class Region { deep, inside, shallow, beyond };
const char* regionName(Region r);
Region regionOf(const LogLinearFit& fit, double delta, double shallowDecades);

struct HeldOutPoint {
  double delta = 0;      // s
  double tcq = 0;        // s, the direct run (NaN if it failed)
  double model = 0;      // s, predict(fit, delta)
  double tolerance = 0;  // s, max(relTol * |tcq|, absTol)
  Region region = Region::inside;
  double ratio() const;  // |model - tcq| / tolerance; NaN if tcq is NaN
};

// The fit's prediction at every held-out offset, with its tolerance and
// region. A failed run (NaN tcq) stays in the list with a NaN ratio.
std::vector<HeldOutPoint> predictHeldOut(const LogLinearFit& fit,
                                         const std::vector<double>& delta,
                                         const std::vector<double>& tcq,
                                         double relTol, double absTol,
                                         double shallowDecades);

// Worst ratio over the points of one region: NaN when the region has no
// point or any of its points has a NaN ratio.
double worstRatio(const std::vector<HeldOutPoint>& points, Region region);

// ---- latch-node method ---------------------------------------------------

// Rule for the straight segment of ln|D(t)|: ty = first time (>= tStart)
// |D| reaches vLo, tx = first later time |D| reaches vHi, crossing times
// interpolated linearly in ln|D|.  Defaults 10 mV and 100 mV: above the
// decaying-mode transient of the tightest pair, below the large-signal
// regime (sky130 dfxtp_1 at 1.8 V: local slope flat to 1 % there).
struct DivergenceRule {
  double vLo = 0.01;
  double vHi = 0.1;
  double tStart = -std::numeric_limits<double>::infinity();
};

struct DivergenceFit {
  bool ok = false;
  double tau = std::numeric_limits<double>::quiet_NaN();    // two-point
  double tauLs = std::numeric_limits<double>::quiet_NaN();  // LS of ln|D| on [ty,tx]
  double tx = 0, ty = 0, Vx = 0, Vy = 0;
  double r2 = std::numeric_limits<double>::quiet_NaN();     // of ln|D| vs t on [ty,tx]
  std::size_t nSamples = 0;
};

DivergenceFit tauFromLatchDivergence(const std::vector<double>& time,
                                     const std::vector<double>& diff,
                                     const DivergenceRule& rule = {});

// D(t) = yA(t) - yB(t) on the union of both time grids within their overlap,
// linear interpolation (the two runs have different adaptive time steps).
void latchDivergence(const std::vector<double>& tA, const std::vector<double>& yA,
                     const std::vector<double>& tB, const std::vector<double>& yB,
                     std::vector<double>& tOut, std::vector<double>& dOut);

// ---- kicked latch (fourth estimate) -------------------------------------

// The master latch held at its DC metastable point and kicked by +q and -q
// (two copies): the difference D of the copies' M0-M1 grows as e^{t/tau}
// once the kick's decaying modes have died, until the large-signal regime.
// Given the times D crosses increasing levels, the straight segment is the
// widest run of consecutive levels whose segment taus
//   tau_i = (t_{i+1} - t_i) / ln(L_{i+1} / L_i)
// lie within maxSpread of each other ((max - min) / tau <= maxSpread; ties:
// the smaller spread); tau is the least-squares slope of t against ln L over
// it. Accepted only if the segment spans at least minDecades of |D|.
struct KickRule {
  double maxSpread = 0.005;
  double minDecades = 3.0;
};

struct KickFit {
  bool ok = false;
  double tau = std::numeric_limits<double>::quiet_NaN();      // s, LS over the segment
  double lo = 0, hi = 0;                                     // V, levels bounding it
  double decades = std::numeric_limits<double>::quiet_NaN();  // log10(hi / lo)
  double spread = std::numeric_limits<double>::quiet_NaN();   // (max - min) / tau
  std::size_t first = 0, last = 0;  // level indices of the segment's ends
  std::vector<double> segmentTau;   // s, one per consecutive level pair (NaN if unusable)
};

// Levels must be positive and increasing; a non-finite or non-increasing
// time makes the segments touching it unusable.
KickFit tauFromKick(const std::vector<double>& level, const std::vector<double>& time,
                    const KickRule& rule = {});

// (t(vHi) - t(vLo)) / ln(vHi / vLo) with vLo and vHi among the levels
// (relative match 1e-9); NaN otherwise. The kick's tau over another
// method's window (the latch-node rule's 10 .. 100 mV).
double tauBetweenLevels(const std::vector<double>& level, const std::vector<double>& time,
                        double vLo, double vHi);

// Local slope of model (1) over the points with dLo <= |delta| <= dHi (plain
// least squares, natural log): what tcq's delay-vs-offset curve does at one
// end of a sweep. NaN with fewer than two points.
double localTau(const std::vector<double>& delta, const std::vector<double>& tcq,
                double dLo, double dHi);

// ---- operating-point estimates (reported only) --------------------------

// One node: Y = G + jwC with G < 0  ->  tau = C / (-G).  NaN if G >= 0.
double tauFromOperatingPoint(double C, double G);

// R C / (A - 1) for a symmetric latch.  NaN if A <= 1.
double tauRcOverAMinus1(double R, double C, double A);

// Two latch nodes with admittance matrix Y(s) = G + sC (each from an AC run
// driving one node, both nodes held at the metastable voltages): the
// natural frequencies solve det(G + sC) = 0; tau = 1 / (largest positive
// real root).  NaN if there is none.
double tauFromTwoNode(const Eigen::Matrix2d& G, const Eigen::Matrix2d& C);

// Poles (rad/s) of a pole-zero analysis at the metastable point: tau =
// 1 / (largest real part among poles with real part > 0 and
// |imag| <= imagTol * real).  NaN if there is none.
double tauFromPoles(const std::vector<std::complex<double>>& poles,
                    double imagTol = 1e-6);

// ---- metastability window -----------------------------------------------

// TW = sides * exp((t0 - tRef) / tau)  (see the header comment), computed with
// the fit's own log base so that predict(fit, TW / sides) == tRef.
double metastabilityWindow(const LogLinearFit& fit, double tRef, int sides = 1);

}  // namespace notch::fit
