#include "fit/TauFit.hh"

#include <gtest/gtest.h>

#include <cmath>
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
}  // namespace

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

TEST(TauFit, Log10FaultScalesTauByLn10AndFailsCrossCheck) {
  auto d = logspace(1e-16, 1e-12, 17);
  std::vector<double> y;
  for (double x : d) y.push_back(kT0 - kTau * std::log(x));
  WindowRule good;
  WindowRule fault;
  fault.base = LogBase::ten;
  LogLinearFit a = fitLogLinear(d, y, good);
  LogLinearFit b = fitLogLinear(d, y, fault);
  ASSERT_TRUE(a.ok && b.ok);
  EXPECT_NEAR(b.tau / a.tau, std::log(10.0), 1e-9);
  // Cross-check against a latch-node tau equal to the true one.
  const double tauLatch = kTau;
  EXPECT_LT(std::fabs(a.tau / tauLatch - 1.0), 0.05);
  EXPECT_GT(std::fabs(b.tau / tauLatch - 1.0), 0.05);
  // Predictions are base-consistent: the faulty fit still reproduces tcq.
  EXPECT_NEAR(predict(b, 1e-14), predict(a, 1e-14), 1e-18);
}

TEST(TauFit, HoldOutPredictsUnseenOffsets) {
  auto d = logspace(1e-16, 1e-12, 25);
  std::vector<double> y;
  std::vector<bool> train;
  for (std::size_t i = 0; i < d.size(); ++i) {
    // small deterministic wiggle (0.05 ps) like the simulator's
    y.push_back(kT0 - kTau * std::log(d[i]) + 0.05e-12 * std::sin(3.0 * i));
    train.push_back(i % 2 == 0);
  }
  HoldOutResult h = holdOutCheck(d, y, train);
  ASSERT_TRUE(h.fit.ok);
  EXPECT_TRUE(h.pass);
  EXPECT_EQ(h.checked.size(), 12u);
  EXPECT_LT(h.worstError, 0.2e-12);
  for (double t : h.tolerance) EXPECT_GE(t, 2e-12);

  // A held-out point 8 % off (beyond max(5 %, 2 ps)) is caught.
  y[5] *= 1.08;  // odd index: held out, 8 % off
  HoldOutResult bad = holdOutCheck(d, y, train);
  EXPECT_FALSE(bad.pass);
  EXPECT_GT(bad.worstRatio, 1.0);
}

TEST(TauFit, HoldOutOutsideWindowNotClaimed) {
  const double tnom = 190e-12, d0 = 3e-12;
  auto d = logspace(1e-16, 1e-10, 25);
  std::vector<double> y;
  std::vector<bool> train;
  for (std::size_t i = 0; i < d.size(); ++i) {
    y.push_back(tnom + kTau * std::log1p(d0 / d[i]));
    train.push_back(i % 2 == 0);
  }
  HoldOutResult h = holdOutCheck(d, y, train);
  ASSERT_TRUE(h.fit.ok);
  for (std::size_t i : h.checked) EXPECT_LE(std::fabs(d[i]), h.fit.dmax);
  EXPECT_TRUE(h.pass);
  HoldOutResult all = holdOutCheck(d, y, train, {}, 0.05, 2e-12, false);
  EXPECT_GT(all.checked.size(), h.checked.size());
}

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

TEST(TauFit, LatchDivergenceOfTwoRunsOnDifferentGrids) {
  std::vector<double> tA{0, 1, 2, 3, 4}, yA{0, 2, 4, 6, 8};
  std::vector<double> tB{0.5, 1.5, 2.5, 3.5}, yB{0.5, 1.5, 2.5, 3.5};
  std::vector<double> t, d;
  latchDivergence(tA, yA, tB, yB, t, d);
  ASSERT_EQ(t.size(), 7u);  // 0.5 1 1.5 2 2.5 3 3.5
  for (std::size_t i = 0; i < t.size(); ++i) EXPECT_NEAR(d[i], t[i], 1e-12);
}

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
  // Same window with the log10 fault: TW is base-consistent.
  WindowRule r;
  r.base = LogBase::ten;
  LogLinearFit b = fitLogLinear(d, y, r);
  EXPECT_NEAR(metastabilityWindow(b, tRef) / tw, 1.0, 1e-6);
}
