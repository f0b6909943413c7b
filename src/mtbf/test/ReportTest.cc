#include "mtbf/Mtbf.hh"
#include "mtbf/Report.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace notch::mtbf;

namespace {
// An edge whose fit is tcq = t0 - tau ln d (s), held to dmin, reference tRef.
EdgeWindow edge(const std::string &e, double tau, double t0, double kick = NAN,
                double latch = NAN) {
  return edgeWindow(e, tau, t0, 150e-12, 1e-16, kick, latch);
}
} // namespace

// tau_a is the largest credible estimate, whichever of kick and latch node
// it is, in either order; NaN estimates are skipped; RC/(A-1) never enters.
TEST(MtbfReport, AsymptoticTauIsTheLargestEstimate) {
  EXPECT_DOUBLE_EQ(edge("rise", 40e-12, -1e-9, 46e-12, 45e-12).tauA, 46e-12);
  EXPECT_EQ(edge("rise", 40e-12, -1e-9, 46e-12, 45e-12).tauAFrom, "kicked latch");
  EXPECT_DOUBLE_EQ(edge("rise", 40e-12, -1e-9, 45e-12, 46e-12).tauA, 46e-12);
  EXPECT_EQ(edge("rise", 40e-12, -1e-9, 45e-12, 46e-12).tauAFrom, "latch node");
  EXPECT_DOUBLE_EQ(edge("rise", 47e-12, -1e-9, 45e-12, 46e-12).tauA, 47e-12);
  EXPECT_DOUBLE_EQ(edge("rise", 40e-12, -1e-9).tauA, 40e-12);
}

// By hand: TW = exp((t0 - tRef) / tau); t_a the resolution time at dmin;
// the window follows the fit up to t_a and tau_a beyond, continuously.
TEST(MtbfReport, WindowByHand) {
  const double tau = 40e-12, t0 = -1e-9, tauA = 50e-12;
  EdgeWindow w = edge("fall", tau, t0, tauA);
  EXPECT_NEAR(w.twFit, std::exp((t0 - 150e-12) / tau), 1e-30);
  const double tA = t0 - tau * std::log(1e-16) - 150e-12;
  EXPECT_NEAR(w.tA, tA, 1e-18);
  EXPECT_NEAR(w.window(tA, true), 1e-16, 1e-24);
  EXPECT_NEAR(w.window(tA, false), 1e-16, 1e-24);
  const double t = tA + 500e-12;
  EXPECT_NEAR(w.window(t, true) / (1e-16 * std::exp(-500e-12 / tauA)), 1, 1e-12);
  EXPECT_NEAR(w.window(t, false) / (1e-16 * std::exp(-500e-12 / tau)), 1, 1e-12);
  EXPECT_NEAR(w.window(100e-12, true), w.window(100e-12, false), 1e-30); // before t_a
  for (double x : {100e-12, tA, tA + 500e-12}) // resolutionTime inverts the window
    for (bool a : {true, false})
      EXPECT_NEAR(w.resolutionTime(w.window(x, a), a), x, 1e-18) << x << " " << a;
}

// The worse edge is the larger window at t, in either order of the edges;
// the edge with the larger tau takes over at long resolution times.
TEST(MtbfReport, WorseEdgeInBothOrders) {
  EdgeWindow a = edge("rise", 40e-12, -1.0e-9), b = edge("fall", 45e-12, -1.2e-9);
  for (auto edges : {std::vector<EdgeWindow>{a, b}, std::vector<EdgeWindow>{b, a}}) {
    Worst early = worstEdge(edges, 0, 1e9, 1e8, false);
    Worst late = worstEdge(edges, 3e-9, 1e9, 1e8, false);
    EXPECT_EQ(early.edge, a.window(0, false) > b.window(0, false) ? "rise" : "fall");
    EXPECT_EQ(late.edge, "fall");
    EXPECT_NEAR(late.mtbf * 1e9 * 1e8 * b.window(3e-9, false), 1, 1e-9);
    EXPECT_EQ(early.edge, "rise");
  }
  EXPECT_GT(a.window(0, false), b.window(0, false)); // so the two differ early
}

// MTBF = e^(t/tau) / (TW FC FD): the specification's rates by hand, and a
// window far below a double's range reads +inf, not 0 or nan.
TEST(MtbfReport, MtbfByHandAndPastADouble) {
  EdgeWindow w;
  w.edge = "rise", w.tauFit = w.tauA = 25e-12, w.twFit = 20e-12, w.tA = 1;
  Worst m = worstEdge({w}, 500e-12, 1e9, 1e8, true);
  EXPECT_NEAR(m.mtbf, std::exp(20.0) / 2e6, 1e-6 * std::exp(20.0) / 2e6);
  EXPECT_NEAR(m.mtbf, mtbf(ResolutionModel{25e-12, 20e-12}, 500e-12, 1e8, 1e9), 1e-3);
  w.tA = 0, w.tauA = 1e-12;
  Worst far = worstEdge({w}, 1e-9, 1e9, 1e8, true); // a window of e^-1000 s
  EXPECT_TRUE(std::isinf(far.mtbf));
  EXPECT_NEAR(far.log10Mtbf(1e9, 1e8), -17 - std::log10(20e-12) + 1000 / std::log(10.0), 1e-9);
}

// Chains of 1..4 flops: t = (N - 1)(T - setup - clock-to-Q), the period
// 1 / FC; the entry rate FD FC TW with the larger TW.
TEST(MtbfReport, ChainRowsByHand) {
  ChainFlop f;
  f.edges = {edge("rise", 40e-12, -1.0e-9), edge("fall", 45e-12, -1.1e-9)};
  f.clockToQ = 300e-12, f.setup = 100e-12;
  auto rows = reportRows(f, {Rate{1e9, 1e8, 2}}, 4);
  ASSERT_EQ(rows.size(), 4u);
  for (int n = 1; n <= 4; ++n) {
    EXPECT_NEAR(rows[n - 1].t, (n - 1) * 600e-12, 1e-21);
    EXPECT_NEAR(rows[n - 1].tStage, 600e-12, 1e-21);
  }
  double tw = std::max(f.edges[0].twFit, f.edges[1].twFit);
  EXPECT_NEAR(rows[1].entryRate, 1e17 * tw, 1e-6 * 1e17 * tw);
}

namespace {
PairMtbf pair(const std::string &a, const std::string &b, const std::vector<EdgeWindow> &ea,
              double t, const std::string &corner = "tt") {
  PairMtbf p{corner, a, b, Rate{1e9, 1e8, 2}};
  p.t = t;
  p.asym = worstEdge(ea, t, 1e9, 1e8, true);
  return p;
}
} // namespace

// The ranking rests on the first flop's tau: with the same timing, the
// flop with the smaller tau goes first, and swapping the two cells' tau
// swaps the recommendation; the ratio is the two orders' MTBF.
TEST(MtbfReport, FirstFlopByTauAndSwapped) {
  auto fast = std::vector<EdgeWindow>{edge("rise", 40e-12, -1.0e-9)};
  auto slow = std::vector<EdgeWindow>{edge("rise", 50e-12, -1.3e-9)};
  for (bool swapped : {false, true}) {
    auto &ta = swapped ? slow : fast, &tb = swapped ? fast : slow;
    std::vector<PairMtbf> p = {pair("A", "B", ta, 600e-12), pair("B", "A", tb, 600e-12)};
    auto f = rankFindings(p, "plain");
    ASSERT_EQ(f.size(), 1u);
    EXPECT_EQ(f[0].cell, swapped ? "B" : "A");
    EXPECT_NE(f[0].action.find(std::string("use ") + (swapped ? "B" : "A") + " first"),
              std::string::npos);
    double ratio = std::exp((swapped ? p[0] : p[1]).asym.logWindow - (swapped ? p[1] : p[0]).asym.logWindow);
    char want[32];
    std::snprintf(want, sizeof want, "ratio %.4g", ratio);
    EXPECT_NE(f[0].action.find(want), std::string::npos) << f[0].action;
    EXPECT_GT(ratio, 1);
  }
}

// The worst corner governs: the corner where the better order's MTBF is
// least, whichever order the corners come in.
TEST(MtbfReport, WorstCornerGoverns) {
  auto good = std::vector<EdgeWindow>{edge("rise", 40e-12, -1.0e-9)};
  auto poor = std::vector<EdgeWindow>{edge("rise", 60e-12, -1.4e-9)};
  std::vector<PairMtbf> p = {pair("A", "B", good, 600e-12, "ff"), pair("B", "A", poor, 600e-12, "ff"),
                             pair("A", "B", poor, 600e-12, "ss"), pair("B", "A", good, 550e-12, "ss")};
  for (bool reversed : {false, true}) {
    auto q = p;
    if (reversed)
      std::reverse(q.begin(), q.end());
    auto f = rankFindings(q, "plain");
    ASSERT_EQ(f.size(), 1u);
    EXPECT_EQ(f[0].corner, "ss") << "the corner with the least MTBF of the better order";
    EXPECT_EQ(f[0].cell, "B");
  }
}
