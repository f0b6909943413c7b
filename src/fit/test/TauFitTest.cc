#include "fit/TauFit.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstddef>
#include <limits>
#include <vector>

using namespace notch::fit;

namespace {
std::vector<double> logspace(double a, double b, int n) {
  std::vector<double> v;
  for (int i = 0; i < n; ++i)
    v.push_back(std::pow(10.0, std::log10(a) + (std::log10(b) - std::log10(a)) * i / (n - 1)));
  return v;
}
// Values of the order seen for sky130 dfxtp_1 (tt, 25 C, 1.8 V).
constexpr double kTau = 45e-12;
constexpr double kT0 = -1.0e-9;
// Held-out tolerance max(5 % |tcq|, 2 ps) and one shallow decade, as in Metastability.
constexpr double kRelTol = 0.05;
constexpr double kAbsTol = 2e-12;
constexpr double kShallowDecades = 1.0;
constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// One run's master-latch difference V(M0)-V(M1) on the grid tFirst + i*step:
// sign * eps * e^{s/tau} minus a decaying mode common to both runs,
// saturating (tanh) at the 1.8 V rail.
void masterLatchRun(double tFirst, double tLast, double step, double sign,
                    std::vector<double>& t, std::vector<double>& v) {
  const double te = 1.2e-9, eps = 1e-6, common = 0.3, tauDecay = 15e-12, rail = 1.8;
  const int n = static_cast<int>(std::floor((tLast - tFirst) / step)) + 1;
  for (int i = 0; i < n; ++i) {
    const double x = tFirst + i * step;
    const double s = x - te;
    const double lin = sign * eps * std::exp(s / kTau) - common * std::exp(-s / tauDecay);
    t.push_back(x);
    v.push_back(rail * std::tanh(lin / rail));
  }
}

// tcq = tnom + tau*ln(1 + d0/|delta|): log-linear for |delta| << d0,
// flat (nominal clock-to-Q) for |delta| >> d0.
constexpr double kTnom = 190e-12;
constexpr double kD0 = 3e-12;
double saturatingTcq(double delta) { return kTnom + kTau * std::log1p(kD0 / std::fabs(delta)); }

// 25 offsets, 4 per decade from 1e-16 to 1e-10, fit with the default rule.
// Its window is sweep points 0..11 (|delta| 1e-16 .. 10^-13.25).
struct SaturatingSweep {
  std::vector<double> d, y;
  LogLinearFit fit;
};
SaturatingSweep saturatingSweep() {
  SaturatingSweep s;
  s.d = logspace(1e-16, 1e-10, 25);
  for (double x : s.d) s.y.push_back(saturatingTcq(x));
  s.fit = fitLogLinear(s.d, s.y);
  return s;
}

// Geometric midpoints of consecutive sweep offsets (24), then one offset 2.25
// decades below the deepest sweep point.
std::vector<double> heldOutOffsets(const std::vector<double>& d) {
  std::vector<double> h;
  for (std::size_t i = 0; i + 1 < d.size(); ++i) h.push_back(std::sqrt(d[i] * d[i + 1]));
  h.push_back(d.front() * std::pow(10.0, -2.25));
  return h;
}

std::vector<double> trueTcq(const std::vector<double>& offsets) {
  std::vector<double> t;
  for (double x : offsets) t.push_back(saturatingTcq(x));
  return t;
}

std::size_t countIn(const std::vector<HeldOutPoint>& points, Region r) {
  std::size_t n = 0;
  for (const auto& p : points) n += p.region == r ? 1 : 0;
  return n;
}

const Region kRegions[] = {Region::deep, Region::inside, Region::shallow, Region::beyond};
}  // namespace

// Catches a wrong least-squares line (t0, tau) or a fit that depends on the sign of delta.
TEST(TauFit, ExactRecoveryFromNoiselessData) {
  auto d = logspace(1e-16, 1e-11, 21);
  std::vector<double> y;
  for (double x : d) y.push_back(kT0 - kTau * std::log(x));
  LogLinearFit f = fitLogLinear(d, y);
  ASSERT_TRUE(f.ok);
  EXPECT_NEAR(f.tau / kTau, 1.0, 1e-10);
  EXPECT_NEAR(f.t0, kT0, 1e-19);
  EXPECT_EQ(f.nUsed, d.size());
  EXPECT_EQ(f.skippedLow, 0u);
  EXPECT_DOUBLE_EQ(f.dmin, 1e-16);
  EXPECT_NEAR(f.dmax, 1e-11, 1e-24);
  EXPECT_LT(f.rms, 1e-20);
  // Both signs of delta are treated by |delta|.
  std::vector<double> dn;
  for (double x : d) dn.push_back(-x);
  LogLinearFit g = fitLogLinear(dn, y);
  EXPECT_NEAR(g.tau / kTau, 1.0, 1e-10);
}

// Catches a window that grows into the saturated region and biases tau.
TEST(TauFit, WindowStopsWhereTcqSaturates) {
  // tcq = tnom + tau*ln(1 + d0/|delta|): log-linear for |delta| << d0,
  // flat (nominal clock-to-Q) for |delta| >> d0.
  const double tnom = 190e-12, d0 = 3e-12;
  auto d = logspace(1e-16, 1e-10, 25);
  std::vector<double> y;
  for (double x : d) y.push_back(tnom + kTau * std::log1p(d0 / x));
  LogLinearFit f = fitLogLinear(d, y);
  ASSERT_TRUE(f.ok);
  EXPECT_LT(f.dmax, d0);
  EXPECT_GT(f.nUsed, 8u);
  EXPECT_NEAR(f.tau / kTau, 1.0, 0.01);
  EXPECT_LE(f.maxAbsResidual, f.bound);
  // The unrestricted fit over everything is visibly wrong.
  LogLinearFit all = fitLogLinearAll(d, y);
  EXPECT_GT(std::fabs(all.tau / kTau - 1.0), 0.1);
}

// Catches a seed that never drops noisy points at the smallest |delta|.
TEST(TauFit, NoisySmallestPointsAreSkipped) {
  auto d = logspace(1e-16, 1e-12, 17);
  std::vector<double> y;
  for (double x : d) y.push_back(kT0 - kTau * std::log(x));
  y[0] += 20e-12;  // balance-search noise floor
  y[1] -= 15e-12;
  LogLinearFit f = fitLogLinear(d, y);
  ASSERT_TRUE(f.ok);
  EXPECT_GE(f.skippedLow, 2u);
  EXPECT_NEAR(f.tau / kTau, 1.0, 1e-9);
}

// Catches NaN tcq or delta == 0 leaking into the fit.
TEST(TauFit, NonFiniteAndZeroOffsetsIgnored) {
  auto d = logspace(1e-16, 1e-12, 9);
  std::vector<double> y;
  for (double x : d) y.push_back(kT0 - kTau * std::log(x));
  d.push_back(0.0);
  y.push_back(1e-9);
  d.push_back(1e-14);
  y.push_back(std::numeric_limits<double>::quiet_NaN());  // failed meas (D lost)
  LogLinearFit f = fitLogLinear(d, y);
  ASSERT_TRUE(f.ok);
  EXPECT_EQ(f.nUsed, 9u);
  EXPECT_NEAR(f.tau / kTau, 1.0, 1e-10);
}

// The abscissa is ln|delta| and its inverse exp: a log10 in the fit (the
// planted fault tests/faults/log10.patch) would scale tau by ln 10.
TEST(TauFit, AbscissaIsTheNaturalLog) {
  EXPECT_NEAR(lnOffset(1e-12), std::log(1e-12), 1e-12);
  EXPECT_NEAR(offsetOfLn(lnOffset(3.3e-15)), 3.3e-15, 1e-27);
  EXPECT_NEAR(lnOffset(std::exp(1.0)), 1.0, 1e-15);
}

// The latch cross-check can fail: two runs resolving apart on their own
// grids give the latch tau within 1 %, the fit of ln-model data agrees within
// 5 %, and a tau ln 10 times larger (what log10 in the fit gives) does not.
TEST(TauFit, LatchCrossCheckOfTwoRunsCatchesALog10Fit) {
  auto d = logspace(1e-16, 1e-12, 17);
  std::vector<double> y;
  for (double x : d) y.push_back(kT0 - kTau * std::log(x));
  LogLinearFit a = fitLogLinear(d, y);
  ASSERT_TRUE(a.ok);
  std::vector<double> tA, yA, tB, yB, t, D;
  masterLatchRun(1.2e-9, 2.2e-9, 0.5e-12, +1.0, tA, yA);
  masterLatchRun(1.2003e-9, 2.25e-9, 0.7e-12, -1.0, tB, yB);
  latchDivergence(tA, yA, tB, yB, t, D);
  const DivergenceFit latch = tauFromLatchDivergence(t, D);
  ASSERT_TRUE(latch.ok);
  EXPECT_NEAR(latch.tau / kTau, 1.0, 0.01);
  EXPECT_NEAR(latch.tauLs / latch.tau, 1.0, 0.01);
  EXPECT_LT(std::fabs(a.tau / latch.tau - 1.0), 0.05);
  EXPECT_GT(std::fabs(a.tau * std::log(10.0) / latch.tau - 1.0), 0.05);
}

// Catches a wrong crossing rule or slope in tauFromLatchDivergence (two-point and LS).
TEST(TauFit, LatchDivergenceRecoversTau) {
  // D(t) = growing mode + decaying mode, saturating at 2 V.
  const double te = 1.2e-9, taud = 15e-12;
  std::vector<double> t, D;
  for (double x = 1.2e-9; x < 2.2e-9; x += 0.5e-12) {
    const double s = x - te;
    const double lin = 2e-6 * std::exp(s / kTau) - 1.5e-6 * std::exp(-s / taud);
    t.push_back(x);
    D.push_back(-2.0 * std::tanh(lin / 2.0));  // sign must not matter
  }
  DivergenceFit f = tauFromLatchDivergence(t, D);
  ASSERT_TRUE(f.ok);
  EXPECT_NEAR(f.tau / kTau, 1.0, 0.005);
  EXPECT_NEAR(f.tauLs / kTau, 1.0, 0.005);
  EXPECT_GT(f.r2, 0.9999);
  EXPECT_DOUBLE_EQ(f.Vy, 0.01);
  EXPECT_DOUBLE_EQ(f.Vx, 0.1);
  EXPECT_NEAR((f.tx - f.ty) / std::log(f.Vx / f.Vy), f.tau, 1e-20);
  EXPECT_GT(f.nSamples, 100u);
}

// Catches a wrong union grid, overlap or interpolation in latchDivergence.
TEST(TauFit, LatchDivergenceOfTwoRunsOnDifferentGrids) {
  std::vector<double> tA{0, 1, 2, 3, 4}, yA{0, 2, 4, 6, 8};
  std::vector<double> tB{0.5, 1.5, 2.5, 3.5}, yB{0.5, 1.5, 2.5, 3.5};
  std::vector<double> t, d;
  latchDivergence(tA, yA, tB, yB, t, d);
  ASSERT_EQ(t.size(), 7u);  // 0.5 1 1.5 2 2.5 3 3.5
  for (std::size_t i = 0; i < t.size(); ++i) EXPECT_NEAR(d[i], t[i], 1e-12);
}

// Catches wrong RC/(A-1), two-node and pole-based tau, or a tau reported for a stable point.
TEST(TauFit, OperatingPointEstimates) {
  EXPECT_NEAR(tauFromOperatingPoint(2e-15, -1e-4), 20e-12, 1e-24);
  EXPECT_TRUE(std::isnan(tauFromOperatingPoint(2e-15, 1e-4)));
  const double R = 10e3, C = 5e-15, A = 3.0;
  EXPECT_NEAR(tauRcOverAMinus1(R, C, A), R * C / (A - 1), 1e-24);
  EXPECT_TRUE(std::isnan(tauRcOverAMinus1(R, C, 0.5)));
  // Symmetric two-node latch: det(G + sC) = 0 gives s = (gm - g)/C.
  const double g = 1.0 / R, gm = A * g;
  Eigen::Matrix2d G, Cm;
  G << g, gm, gm, g;
  Cm << C, 0, 0, C;
  EXPECT_NEAR(tauFromTwoNode(G, Cm) / tauRcOverAMinus1(R, C, A), 1.0, 1e-12);
  // Stable pair (no feedback gain): no positive root.
  G << g, 0.1 * g, 0.1 * g, g;
  EXPECT_TRUE(std::isnan(tauFromTwoNode(G, Cm)));
  std::vector<std::complex<double>> poles{{-1e12, 0}, {-9e10, 2.6e10}, {-9e10, -2.6e10},
                                          {2.1654e10, 0}};
  EXPECT_NEAR(tauFromPoles(poles), 1.0 / 2.1654e10, 1e-24);
  EXPECT_TRUE(std::isnan(tauFromPoles({{-1e10, 0}})));
}

// Catches a TW that is not exp((t0 - tRef)/tau) per side or not base-consistent.
TEST(TauFit, MetastabilityWindowDefinition) {
  auto d = logspace(1e-16, 1e-12, 9);
  std::vector<double> y;
  for (double x : d) y.push_back(kT0 - kTau * std::log(x));
  LogLinearFit f = fitLogLinear(d, y);
  const double tRef = 190e-12;
  const double tw = metastabilityWindow(f, tRef);
  EXPECT_NEAR(tw, std::exp((kT0 - tRef) / kTau), 1e-9 * tw);
  EXPECT_NEAR(predict(f, tw), tRef, 1e-16);
  EXPECT_NEAR(metastabilityWindow(f, tRef, 2), 2 * tw, 1e-9 * tw);
  // Rate of tcq > t: FD*FC*TW*exp(-(t - tRef)/tau) equals FD*FC*delta(t).
  const double FD = 100e6, FC = 1e9, t = tRef + 200e-12;
  const double rate = FD * FC * tw * std::exp(-(t - tRef) / kTau);
  const double deltaT = std::exp((f.t0 - t) / f.tau);
  EXPECT_NEAR(rate / (FD * FC * deltaT), 1.0, 1e-9);
}

// Catches held-out offsets put in the wrong region, or a model failing below or inside its window.
TEST(TauFit, HeldOutRegionsOfSaturatingSweep) {
  const SaturatingSweep s = saturatingSweep();
  ASSERT_TRUE(s.fit.ok);
  ASSERT_EQ(s.fit.skippedLow, 0u);
  ASSERT_EQ(s.fit.nUsed, 12u);
  ASSERT_EQ(s.fit.dmin, s.d[0]);
  ASSERT_EQ(s.fit.dmax, s.d[11]);
  const auto h = heldOutOffsets(s.d);
  const auto pts = predictHeldOut(s.fit, h, trueTcq(h), kRelTol, kAbsTol, kShallowDecades);
  ASSERT_EQ(pts.size(), 25u);
  // Midpoints 0..10 lie between sweep points 0 and 11; midpoints 11..14
  // (10^-13.125 .. 10^-12.375) within one decade above 10^-13.25; 15..23
  // further out; the last offset (10^-18.25) below the window.
  EXPECT_EQ(countIn(pts, Region::deep), 1u);
  EXPECT_EQ(countIn(pts, Region::inside), 11u);
  EXPECT_EQ(countIn(pts, Region::shallow), 4u);
  EXPECT_EQ(countIn(pts, Region::beyond), 9u);
  EXPECT_EQ(pts.back().region, Region::deep);
  for (std::size_t i = 0; i < 24; ++i) {
    const Region want = i <= 10 ? Region::inside : i <= 14 ? Region::shallow : Region::beyond;
    EXPECT_EQ(pts[i].region, want) << "midpoint " << i << " delta " << h[i];
    EXPECT_DOUBLE_EQ(pts[i].delta, h[i]);
    EXPECT_DOUBLE_EQ(pts[i].model, predict(s.fit, h[i]));
  }
  for (const auto& p : pts) {
    if (p.delta > kD0) {
      EXPECT_EQ(p.region, Region::beyond) << "delta " << p.delta;
    }
  }
  EXPECT_LT(worstRatio(pts, Region::deep), 1.0);
  EXPECT_LT(worstRatio(pts, Region::inside), 1.0);
  EXPECT_GE(worstRatio(pts, Region::deep), 0.0);
  EXPECT_GE(worstRatio(pts, Region::inside), 0.0);
  // Where tcq has saturated the model claims nothing, and it is indeed far off.
  EXPECT_GT(worstRatio(pts, Region::beyond), 1.0);
}

// Catches off-by-one window edges, a signed delta, and a shallow limit not in decades.
TEST(TauFit, RegionOfBoundaries) {
  const SaturatingSweep s = saturatingSweep();
  ASSERT_TRUE(s.fit.ok);
  const LogLinearFit& f = s.fit;
  const double inf = std::numeric_limits<double>::infinity();
  EXPECT_EQ(regionOf(f, std::nextafter(f.dmin, 0.0), 1.0), Region::deep);
  EXPECT_EQ(regionOf(f, f.dmin, 1.0), Region::inside);
  EXPECT_EQ(regionOf(f, f.dmax, 1.0), Region::inside);
  EXPECT_EQ(regionOf(f, std::nextafter(f.dmax, inf), 1.0), Region::shallow);
  EXPECT_EQ(regionOf(f, 9.9 * f.dmax, 1.0), Region::shallow);
  EXPECT_EQ(regionOf(f, 10.1 * f.dmax, 1.0), Region::beyond);
  EXPECT_EQ(regionOf(f, 10.1 * f.dmax, 2.0), Region::shallow);
  EXPECT_EQ(regionOf(f, 99 * f.dmax, 2.0), Region::shallow);
  EXPECT_EQ(regionOf(f, 101 * f.dmax, 2.0), Region::beyond);
  EXPECT_EQ(regionOf(f, 2.0 * f.dmax, 0.0), Region::beyond);
  EXPECT_EQ(regionOf(f, 3.16 * f.dmax, 0.5), Region::shallow);
  EXPECT_EQ(regionOf(f, 3.17 * f.dmax, 0.5), Region::beyond);
  // The sign of delta does not matter.
  EXPECT_EQ(regionOf(f, -0.5 * f.dmin, 1.0), Region::deep);
  EXPECT_EQ(regionOf(f, -std::sqrt(f.dmin * f.dmax), 1.0), Region::inside);
  EXPECT_EQ(regionOf(f, -5.0 * f.dmax, 1.0), Region::shallow);
  EXPECT_EQ(regionOf(f, -20.0 * f.dmax, 1.0), Region::beyond);
}

// Catches a wrong or swapped region name in reports.
TEST(TauFit, RegionNameSpellsEachRegion) {
  EXPECT_STREQ(regionName(Region::deep), "deep");
  EXPECT_STREQ(regionName(Region::inside), "inside");
  EXPECT_STREQ(regionName(Region::shallow), "shallow");
  EXPECT_STREQ(regionName(Region::beyond), "beyond");
}

namespace {
// Held-out points of the saturating sweep with point k's tcq replaced by
// model * (1 + offFrac), i.e. a direct run offFrac away from the prediction.
std::vector<HeldOutPoint> withPointOff(const SaturatingSweep& s, std::size_t k, double offFrac) {
  const auto h = heldOutOffsets(s.d);
  auto t = trueTcq(h);
  t[k] = predict(s.fit, h[k]) * (1.0 + offFrac);
  return predictHeldOut(s.fit, h, t, kRelTol, kAbsTol, kShallowDecades);
}
}  // namespace

// Catches a held-out miss that goes unnoticed (no |.|, wrong limit) or leaks into other regions.
TEST(TauFit, InsidePointOffByEightPercentFailsOnlyInside) {
  const SaturatingSweep s = saturatingSweep();
  ASSERT_TRUE(s.fit.ok);
  const std::size_t k = 5;  // midpoint of sweep points 5 and 6: inside, tcq ~ 510 ps
  const auto base = withPointOff(s, k, 0.0);
  ASSERT_EQ(base[k].region, Region::inside);
  ASSERT_GT(kRelTol * base[k].tcq, kAbsTol);  // the 5 % limit applies, not 2 ps
  EXPECT_LT(worstRatio(base, Region::inside), 0.05);
  for (double off : {0.08, -0.08}) {
    const auto bad = withPointOff(s, k, off);
    EXPECT_GT(worstRatio(bad, Region::inside), 1.0) << "off " << off;
    EXPECT_NEAR(bad[k].ratio(), std::fabs(off) / (kRelTol * (1.0 + off)), 1e-9) << "off " << off;
    for (Region r : {Region::deep, Region::shallow, Region::beyond})
      EXPECT_DOUBLE_EQ(worstRatio(bad, r), worstRatio(base, r)) << regionName(r);
  }
  for (double off : {0.04, -0.04}) {
    const auto fine = withPointOff(s, k, off);
    EXPECT_LT(worstRatio(fine, Region::inside), 1.0) << "off " << off;
    EXPECT_GT(worstRatio(fine, Region::inside), 0.7) << "off " << off;
  }
}

// Catches a failed run (NaN tcq) or an empty region scored as a pass instead of NaN.
TEST(TauFit, NaNTcqOrEmptyRegionGivesNaN) {
  const SaturatingSweep s = saturatingSweep();
  ASSERT_TRUE(s.fit.ok);
  const auto h = heldOutOffsets(s.d);
  const auto good = predictHeldOut(s.fit, h, trueTcq(h), kRelTol, kAbsTol, kShallowDecades);
  // First and last inside point, and the first shallow one.
  for (std::size_t k : {0u, 10u, 11u}) {
    auto t = trueTcq(h);
    t[k] = kNaN;
    const auto pts = predictHeldOut(s.fit, h, t, kRelTol, kAbsTol, kShallowDecades);
    ASSERT_EQ(pts.size(), h.size());
    EXPECT_TRUE(std::isnan(pts[k].ratio())) << k;
    EXPECT_TRUE(std::isfinite(pts[k].model)) << k;
    EXPECT_TRUE(std::isnan(worstRatio(pts, pts[k].region))) << k;
    for (Region r : kRegions) {
      if (r != pts[k].region) {
        EXPECT_DOUBLE_EQ(worstRatio(pts, r), worstRatio(good, r)) << k;
      }
    }
  }
  // No deep offset at all: the deep region is empty, not passed.
  const std::vector<double> hNoDeep(h.begin(), h.end() - 1);
  const auto noDeep =
      predictHeldOut(s.fit, hNoDeep, trueTcq(hNoDeep), kRelTol, kAbsTol, kShallowDecades);
  EXPECT_EQ(countIn(noDeep, Region::deep), 0u);
  EXPECT_TRUE(std::isnan(worstRatio(noDeep, Region::deep)));
  EXPECT_LT(worstRatio(noDeep, Region::inside), 1.0);
  for (Region r : kRegions) EXPECT_TRUE(std::isnan(worstRatio({}, r))) << regionName(r);
}

// Catches predictions made from a fit that failed (ok == false).
TEST(TauFit, FailedFitPredictsNaN) {
  const SaturatingSweep s = saturatingSweep();
  const auto h = heldOutOffsets(s.d);
  // Too few points for a window, and a fit whose numbers look fine but which is
  // flagged as failed.
  const LogLinearFit tooFew = fitLogLinear({1e-16, 1e-15, 1e-14}, {1e-9, 0.9e-9, 0.8e-9});
  ASSERT_FALSE(tooFew.ok);
  LogLinearFit flagged = s.fit;
  ASSERT_TRUE(flagged.ok);
  flagged.ok = false;
  for (const LogLinearFit& f : {tooFew, flagged}) {
    const auto pts = predictHeldOut(f, h, trueTcq(h), kRelTol, kAbsTol, kShallowDecades);
    ASSERT_EQ(pts.size(), h.size());
    for (const auto& p : pts) {
      EXPECT_TRUE(std::isnan(p.model)) << "delta " << p.delta;
      EXPECT_TRUE(std::isnan(p.ratio())) << "delta " << p.delta;
    }
    for (Region r : kRegions) EXPECT_TRUE(std::isnan(worstRatio(pts, r))) << regionName(r);
  }
}

// Catches a tolerance other than max(5 % |tcq|, 2 ps): no floor, swapped, from the model, signed.
TEST(TauFit, ToleranceIsMaxOfFivePercentAndTwoPs) {
  auto d = logspace(1e-16, 1e-12, 9);
  std::vector<double> y;
  for (double x : d) y.push_back(kT0 - kTau * std::log(x));
  const LogLinearFit f = fitLogLinear(d, y);
  ASSERT_TRUE(f.ok);
  // Offsets where the model gives 30 ps (2 ps wins) and 400 ps (5 % wins).
  const double dSmall = std::exp((f.t0 - 30e-12) / f.tau);
  const double dLarge = std::exp((f.t0 - 400e-12) / f.tau);
  const double mS = predict(f, dSmall), mL = predict(f, dLarge);
  ASSERT_NEAR(mS, 30e-12, 1e-15);
  ASSERT_NEAR(mL, 400e-12, 1e-15);
  const std::vector<double> hd{dSmall, dSmall, dLarge, dLarge, dLarge};
  const std::vector<double> ht{mS + 1.9e-12, mS - 2.1e-12, mL + 21e-12, mL - 21e-12, -mL};
  const auto p = predictHeldOut(f, hd, ht, kRelTol, kAbsTol, kShallowDecades);
  ASSERT_EQ(p.size(), 5u);
  EXPECT_DOUBLE_EQ(p[0].tolerance, 2e-12);  // 5 % of 31.9 ps = 1.6 ps
  EXPECT_DOUBLE_EQ(p[1].tolerance, 2e-12);  // 5 % of 27.9 ps = 1.4 ps
  EXPECT_LT(p[0].ratio(), 1.0);
  EXPECT_GT(p[1].ratio(), 1.0);
  EXPECT_DOUBLE_EQ(p[2].tolerance, 0.05 * (mL + 21e-12));  // 21.05 ps
  EXPECT_DOUBLE_EQ(p[3].tolerance, 0.05 * (mL - 21e-12));  // 18.95 ps
  EXPECT_LT(p[2].ratio(), 1.0);  // 21 ps off, limit 21.05 ps
  EXPECT_GT(p[3].ratio(), 1.0);  // 21 ps off, limit 18.95 ps
  EXPECT_DOUBLE_EQ(p[4].tolerance, 0.05 * mL);  // |tcq|, not tcq
  EXPECT_NEAR(p[4].ratio(), 2.0 / 0.05, 1e-9);
}

// ---- kicked latch ----------------------------------------------------------

namespace {
// The last time a kicked pair's difference D(s) = rail * tanh(lin / rail),
// lin = a e^{s/tau} + c e^{-s/tauDecay}, crosses each level (cross=last):
// the decaying mode bends the start, the rail the end. Sampled every
// 0.01 ps, crossings interpolated in ln D.
std::vector<double> kickTimes(const std::vector<double>& levels, double tau) {
  const double a = 1e-7, c = 2e-6, tauDecay = 25e-12, rail = 3.6;
  std::vector<double> t(levels.size(), kNaN);
  double prevS = 0, prevD = rail * std::tanh((a + c) / rail);
  for (double s = 1e-14; s < 20 * tau; s += 1e-14) {
    const double d = rail * std::tanh((a * std::exp(s / tau) + c * std::exp(-s / tauDecay)) / rail);
    for (std::size_t k = 0; k < levels.size(); ++k)
      if ((prevD - levels[k]) * (d - levels[k]) <= 0 && prevD != d)
        t[k] = prevS + (std::log(levels[k]) - std::log(prevD)) /
                           (std::log(d) - std::log(prevD)) * (s - prevS);
    prevS = s;
    prevD = d;
  }
  return t;
}

std::vector<double> halfDecades(double lo, double hi) {
  std::vector<double> v;
  for (int k = 0; lo * std::pow(10.0, k / 2.0) <= hi * (1 + 1e-9); ++k)
    v.push_back(lo * std::pow(10.0, k / 2.0));
  return v;
}
}  // namespace

// Catches a kick tau taken over the bent start or the saturating end, or a
// slope other than dt / d ln D.
TEST(TauFit, KickRecoversTauOnTheStraightSegment) {
  const auto levels = halfDecades(1e-6, 1e-1);
  const auto t = kickTimes(levels, kTau);
  const KickFit f = tauFromKick(levels, t);
  ASSERT_TRUE(f.ok);
  EXPECT_NEAR(f.tau / kTau, 1.0, 1e-3);
  EXPECT_GE(f.decades, 3.0);
  EXPECT_LE(f.spread, 0.005);
  EXPECT_GT(f.lo, 1e-6);  // the first segment carries the decaying mode
  ASSERT_EQ(f.segmentTau.size(), levels.size() - 1);
  EXPECT_GT(f.segmentTau.front() / kTau, 1.01);
  EXPECT_NEAR(f.segmentTau[f.first + 1] / kTau, 1.0, 1e-3);
  // The window's own ends: the same levels give the same fit.
  EXPECT_DOUBLE_EQ(f.lo, levels[f.first]);
  EXPECT_DOUBLE_EQ(f.hi, levels[f.last]);
}

// Must fail: a segment whose local tau drifts by c per half decade is
// curved. Three decades are six segments, spread 5c: c = 0.11 % (0.55 %) is
// just past the 0.5 % rule and c = 0.09 % (0.45 %) just inside it.
TEST(TauFit, KickCurvedSegmentFails) {
  const auto levels = halfDecades(1e-6, 1e-1);
  auto curved = [&](double c) {
    std::vector<double> t{0};
    for (std::size_t i = 1; i < levels.size(); ++i)
      t.push_back(t.back() + kTau * (1 + c * i) * std::log(levels[i] / levels[i - 1]));
    return tauFromKick(levels, t);
  };
  const KickFit past = curved(0.0011), inside = curved(0.0009), bent = curved(0.01);
  EXPECT_FALSE(past.ok);
  EXPECT_NEAR(past.decades, 2.5, 1e-12);
  EXPECT_TRUE(inside.ok);
  EXPECT_NEAR(inside.decades, 3.0, 1e-12);
  EXPECT_LE(inside.spread, 0.005);
  EXPECT_FALSE(bent.ok);
  EXPECT_NEAR(bent.decades, 0.5, 1e-12);
}

// Must fail: a perfect exponential over two decades is too few.
TEST(TauFit, KickTooFewDecadesFails) {
  const auto levels = halfDecades(1e-3, 1e-1);
  std::vector<double> t;
  for (double l : levels) t.push_back(kTau * std::log(l / 1e-6));
  const KickFit f = tauFromKick(levels, t);
  EXPECT_FALSE(f.ok);
  EXPECT_NEAR(f.decades, 2.0, 1e-12);
  EXPECT_NEAR(f.tau / kTau, 1.0, 1e-12);
  // The same levels with a third decade pass.
  const auto more = halfDecades(1e-4, 1e-1);
  std::vector<double> u;
  for (double l : more) u.push_back(kTau * std::log(l / 1e-6));
  EXPECT_TRUE(tauFromKick(more, u).ok);
}

// A failed crossing (NaN) or a time out of order splits the segment.
TEST(TauFit, KickMissingCrossingSplitsTheSegment) {
  const auto levels = halfDecades(1e-6, 1e-1);
  std::vector<double> t;
  for (double l : levels) t.push_back(kTau * std::log(l / 1e-7));
  ASSERT_TRUE(tauFromKick(levels, t).ok);
  auto holed = t;
  holed[5] = kNaN;  // 3.16e-4 V: the segments either side go, 2 decades remain each side
  const KickFit f = tauFromKick(levels, holed);
  EXPECT_FALSE(f.ok);
  EXPECT_NEAR(f.decades, 2.0, 1e-12);
  auto swapped = t;
  std::swap(swapped[5], swapped[6]);
  EXPECT_FALSE(tauFromKick(levels, swapped).ok);
}

// Catches a window tau read at the wrong levels or in log10.
TEST(TauFit, KickTauBetweenLevelsAndLocalSlope) {
  const auto levels = halfDecades(1e-6, 1e-1);
  std::vector<double> t;
  for (double l : levels) t.push_back(kTau * std::log(l / 1e-7));
  t.back() += 1e-12;  // the 0.1 V crossing 1 ps late
  EXPECT_NEAR(tauBetweenLevels(levels, t, 0.01, 0.1), kTau + 1e-12 / std::log(10.0), 1e-20);
  EXPECT_TRUE(std::isnan(tauBetweenLevels(levels, t, 0.02, 0.1)));  // not a level
  // tcq = t0 - tau ln|delta| with tau 40 ps below 1e-15 s and 45 ps above.
  std::vector<double> d = logspace(1e-18, 1e-13, 21), y;
  for (double x : d)
    y.push_back(x < 1e-15 ? -40e-12 * std::log(x / 1e-15) : -45e-12 * std::log(x / 1e-15));
  EXPECT_NEAR(localTau(d, y, 0, 1e-15), 40e-12, 1e-18);
  EXPECT_NEAR(localTau(d, y, 1e-15, 1e-13), 45e-12, 1e-18);
  EXPECT_TRUE(std::isnan(localTau(d, y, 2e-19, 3e-19)));  // no point there
}
