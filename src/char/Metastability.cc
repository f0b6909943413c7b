#include "char/Metastability.hh"

#include "char/Capture.hh"
#include "search/Bracket.hh"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace notch::chr {

std::pair<std::string, std::string> latchNodes(const std::string &table,
                                               const std::string &cell) {
  std::ifstream in(table);
  if (!in)
    throw std::runtime_error("META-1 cannot read " + table);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    if (line.empty() || line[0] == '#' || line.rfind("cell\t", 0) == 0)
      continue;
    std::istringstream ls(line);
    std::string c, m0, m1;
    if (!(ls >> c >> m0 >> m1))
      throw std::runtime_error("META-2 " + table + " line " + std::to_string(n) +
                               ": cell, m0, m1 expected");
    if (c == cell)
      return {m0, m1};
  }
  throw std::runtime_error("META-3 " + table + ": no master-latch nodes for " + cell);
}

namespace {

bool readVectors(const std::string &file, std::vector<double> &t, std::vector<double> &d) {
  std::ifstream in(file);
  if (!in)
    return false;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    double a, b, c;
    if (ls >> a >> b >> c) {
      t.push_back(a);
      d.push_back(b - c); // V(M0) - V(M1)
    }
  }
  return !t.empty();
}

struct Pass {
  double maxStep;
  std::vector<EdgeResolution> edges; // rise, fall
};

} // namespace

MetaResult characterizeMetastability(const CellContext &ctx, const MetaOptions &opt) {
  MetaResult out;
  auto nodes = latchNodes(ctx.cellsDir + "/latch_nodes.tsv", ctx.cell);
  const CaptureKind kinds[2] = {CaptureKind::SetupRise, CaptureKind::SetupFall};
  deck::DeckTemplate deck = captureDeck(ctx, opt.reltol);

  // Stimulus: the sharpest shipped input transition, the lightest load.
  const liberty::TimingArc *cq = nullptr;
  if (auto q = ctx.shippedCell->pin("Q"))
    for (auto &t : q->timing)
      if (t.timing_type == "rising_edge" && t.tables.count("cell_rise"))
        cq = &t;
  if (!cq)
    throw std::runtime_error("META-4 no clock-to-Q arc on " + ctx.cell);
  const auto &ix = cq->tables.at("cell_rise").indices;
  CaptureStimulus base;
  base.clkSlew = ctx.fullRamp(ix.at(0).at(0), true);
  base.load = ctx.toFarad(ix.at(1).at(0));
  // Short priming phases (Q settles in < 0.4 ns at the lightest load), and
  // 2.5 ns after the capturing edge: room for resolution times of ~1 ns.
  base.halfPeriod = 0.6e-9;
  base.tail = 2.5e-9;

  int round = 0;
  auto stimFor = [&](size_t e, double toff, double maxStep) {
    CaptureStimulus s = base;
    s.dSlew = ctx.fullRamp(ix.at(0).at(0), e == 0);
    s.toff = toff;
    s.maxStep = maxStep;
    return s;
  };
  auto runPoints = [&](const std::vector<std::pair<size_t, double>> &q, double maxStep,
                       const std::string &step, bool vectors) {
    std::vector<spice::Point> pts;
    for (auto &[e, toff] : q)
      pts.push_back(capturePoint(ctx, kinds[e], stimFor(e, toff, maxStep)));
    auto ro = ctx.runnerOptions(step);
    if (vectors)
      ro.saveVectors = {"v(xdut." + nodes.first + ")", "v(xdut." + nodes.second + ")"};
    spice::Runner runner(ro);
    auto r = runner.run(deck, pts);
    out.stats += runner.stats();
    return r;
  };

  auto onePass = [&](double maxStep, const std::vector<search::Bracket> &start,
                     const std::string &tag) {
    Pass p;
    p.maxStep = maxStep;
    p.edges.resize(2);
    p.edges[0].edge = "rise";
    p.edges[1].edge = "fall";
    std::vector<search::Bracket> br = start;
    // Both ends must be what they claim.
    std::vector<std::pair<size_t, double>> q0;
    for (size_t e = 0; e < 2; ++e) {
      q0.emplace_back(e, br[e].good);
      q0.emplace_back(e, br[e].bad);
    }
    auto r0 = runPoints(q0, maxStep, "meta_" + tag + "/ends", false);
    for (size_t e = 0; e < 2; ++e) {
      bool goodOk = r0[2 * e].ok && captured(ctx, kinds[e], r0[2 * e]);
      bool badOk = r0[2 * e + 1].ok && !captured(ctx, kinds[e], r0[2 * e + 1]);
      if (!goodOk || !badOk) {
        br[e].open = false;
        br[e].error = "balance bracket ends do not straddle the flip";
      }
    }
    search::BatchEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
      auto r = runPoints(q, maxStep, "meta_" + tag + "/r" + std::to_string(round++), false);
      std::vector<search::Outcome> o;
      for (size_t n = 0; n < q.size(); ++n)
        o.push_back(!r[n].ok ? search::Outcome::Error
                    : captured(ctx, kinds[q[n].first], r[n]) ? search::Outcome::Pass
                                                              : search::Outcome::Fail);
      return o;
    };
    search::KSectionOptions ko{opt.pointsPerRound, opt.resolution, opt.maxRounds};
    search::kSection(br, eval, ko);

    // Sweep the capture side and the tightest pair, both edges in one batch.
    std::vector<std::pair<size_t, double>> sweep, pair;
    std::vector<std::vector<double>> deltas(2);
    for (size_t e = 0; e < 2; ++e) {
      auto &er = p.edges[e];
      if (!br[e].error.empty()) {
        er.errors.push_back("META-5 " + ctx.cell + " D " + er.edge + ": " + br[e].error);
        continue;
      }
      er.balance = 0.5 * (br[e].good + br[e].bad);
      er.bracket = br[e].width();
      double sgn = br[e].good < br[e].bad ? -1 : 1; // capture side direction
      int n = (int)std::lround(std::log10(opt.sweepMax / opt.sweepMin) * opt.pointsPerDecade);
      for (int k = 0; k <= n; ++k) {
        double d = opt.sweepMin * std::pow(10.0, (double)k / opt.pointsPerDecade);
        deltas[e].push_back(d);
        sweep.emplace_back(e, er.balance + sgn * d);
      }
      pair.emplace_back(e, er.balance + sgn * opt.sweepMin);
      pair.emplace_back(e, er.balance - sgn * opt.sweepMin);
    }
    auto rs = runPoints(sweep, maxStep, "meta_" + tag + "/sweep", false);
    auto rp = runPoints(pair, maxStep, "meta_" + tag + "/pair", true);
    size_t at = 0, atp = 0;
    for (size_t e = 0; e < 2; ++e) {
      auto &er = p.edges[e];
      if (!er.errors.empty())
        continue;
      for (double d : deltas[e]) {
        auto &r = rs[at++];
        if (!r.ok || !r.values.count("tcq") || !captured(ctx, kinds[e], r)) {
          er.errors.push_back("META-6 " + ctx.cell + " D " + er.edge + " sweep point delta " +
                              std::to_string(d) + " s: " +
                              (r.error.empty() ? "no capture" : r.error));
          continue;
        }
        er.delta.push_back(d);
        er.tcq.push_back(r.values.at("tcq"));
      }
      fit::WindowRule rule;
      rule.base = opt.logBase;
      er.fit = fit::fitLogLinear(er.delta, er.tcq, rule);
      std::vector<bool> train(er.delta.size());
      for (size_t i = 0; i < train.size(); ++i)
        train[i] = i % 2 == 0;
      er.heldOut = fit::holdOutCheck(er.delta, er.tcq, train, rule, 0.05, 2e-12, true);
      if (!er.tcq.empty()) {
        er.tRef = er.tcq.back();
        if (er.fit.ok)
          er.tw = fit::metastabilityWindow(er.fit, er.tRef, 1);
      }
      // Latch divergence of the tightest pair, after the capturing edge.
      auto &ra = rp[atp++], &rb = rp[atp++];
      std::vector<double> ta, da, tb, db, t, d;
      if (ra.ok && rb.ok && readVectors(ra.vectorFile, ta, da) &&
          readVectors(rb.vectorFile, tb, db)) {
        fit::latchDivergence(ta, da, tb, db, t, d);
        fit::DivergenceRule dr;
        dr.tStart = captureEdgeTime(ctx, stimFor(e, er.balance, maxStep));
        er.latch = fit::tauFromLatchDivergence(t, d, dr);
      }
      if (!er.latch.ok)
        er.errors.push_back("META-7 " + ctx.cell + " D " + er.edge +
                            ": no straight segment in the latch divergence");
      if (er.fit.ok && er.latch.ok)
        er.agreement = (er.fit.tau - er.latch.tau) / er.latch.tau;
    }
    return std::make_pair(p, br);
  };

  std::vector<search::Bracket> start(2);
  for (auto &b : start) {
    b.good = -400e-12; // D long before CLK: captured
    b.bad = 100e-12;   // D after CLK: the old value stays
  }
  auto [full, br] = onePass(opt.maxStep, start, "h");
  if (opt.halfStep) {
    // Half step: the balance moves by fs, so search again from +-1 ps.
    std::vector<search::Bracket> near(2);
    for (size_t e = 0; e < 2; ++e) {
      double b = full.edges[e].balance;
      double sgn = br[e].good < br[e].bad ? -1 : 1;
      near[e].good = b + sgn * 1e-12;
      near[e].bad = b - sgn * 1e-12;
      if (!br[e].error.empty()) {
        near[e].open = false;
        near[e].error = br[e].error;
      }
    }
    auto half = onePass(opt.maxStep / 2, near, "h2").first;
    for (size_t e = 0; e < 2; ++e) {
      auto &er = full.edges[e];
      er.tauHalfStep = half.edges[e].fit.tau;
      if (er.fit.ok && half.edges[e].fit.ok)
        er.halfStepChange = std::abs(er.tauHalfStep - er.fit.tau) / er.fit.tau;
      else
        er.errors.push_back("META-8 " + ctx.cell + " D " + er.edge +
                            ": no fit at half the maximum step");
    }
  } else {
    for (auto &er : full.edges)
      er.tauHalfStep = er.halfStepChange = std::nan("");
  }
  for (auto &er : full.edges)
    for (auto &x : er.errors)
      out.errors.push_back(x);
  out.edges = full.edges;

  // Third estimate, reported only: RC/(A-1) from the two-node admittance.
  {
    auto f = ctx.baseFill();
    f["NODE_M0"] = nodes.first;
    f["NODE_M1"] = nodes.second;
    f["QLOAD"] = deck::paramValue(base.load);
    auto tmpl = deck::loadTemplate(ctx.templatesDir + "/latch_op.sp");
    f["ANALYSIS"] = "dc vf0 0 " + deck::paramValue(ctx.vdd) + " 1m";
    f["MEASURES"] = "let i0 = -i(VF0)\nmeas dc vm0x when i0=0 fall=1\n"
                    "meas dc vm1x find v(xdut." + nodes.second + ") when i0=0 fall=1\n"
                    "let di0 = deriv(i0)\nmeas dc gm0 find di0 when i0=0 fall=1";
    auto dcDeck = deck::fillTemplate(tmpl, f);
    spice::Runner r1(ctx.runnerOptions("meta_op/dc"));
    auto rd = r1.run(dcDeck, {spice::Point()});
    out.stats += r1.stats();
    if (!rd[0].ok) {
      out.op.error = rd[0].error;
    } else {
      out.op.vm0 = rd[0].values.at("vm0x");
      out.op.vm1 = rd[0].values.at("vm1x");
      out.op.gm0 = rd[0].values.at("gm0");
      const double fac = 1e6;
      f["ANALYSIS"] = "ac lin 1 " + deck::paramValue(fac) + " " + deck::paramValue(fac);
      f["MEASURES"] = "let y0r = real(-i(VF0))\nlet y0i = imag(-i(VF0))\n"
                      "let y1r = real(-i(VF1))\nlet y1i = imag(-i(VF1))\n"
                      "*@value y0r\n*@value y0i\n*@value y1r\n*@value y1i";
      auto acDeck = deck::fillTemplate(tmpl, f);
      std::vector<spice::Point> pts(2);
      for (int j = 0; j < 2; ++j)
        pts[j].params = {{"rf0", 1e-3}, {"rf1", 1e-3}, {"vm0", out.op.vm0},
                         {"vm1", out.op.vm1}, {"ac0", j == 0 ? 1.0 : 0.0},
                         {"ac1", j == 1 ? 1.0 : 0.0}};
      spice::Runner r2(ctx.runnerOptions("meta_op/ac"));
      auto ra = r2.run(acDeck, pts);
      out.stats += r2.stats();
      if (!ra[0].ok || !ra[1].ok) {
        out.op.error = ra[0].ok ? ra[1].error : ra[0].error;
      } else {
        Eigen::Matrix2d G, C;
        double w = 2 * M_PI * fac;
        for (int j = 0; j < 2; ++j) {
          G(0, j) = ra[j].values.at("y0r");
          G(1, j) = ra[j].values.at("y1r");
          C(0, j) = ra[j].values.at("y0i") / w;
          C(1, j) = ra[j].values.at("y1i") / w;
        }
        out.op.tauRc = fit::tauFromTwoNode(G, C);
      }
    }
  }
  return out;
}

std::string resolutionHeader() {
  return "cell\tcorner\tnetlist\td_edge\tbalance_ps\tbracket_s\ttau_fit_ps\ttau_latch_ps"
         "\ttau_rc_ps\tfit_vs_latch_pct\tt0_ps\ttw_ps\tt_ref_ps\twindow_lo_s\twindow_hi_s"
         "\tn_fit\trms_resid_ps\tmax_resid_ps\theldout_worst_ps\theldout_pass"
         "\ttau_half_step_ps\thalf_step_change_pct";
}

std::string resolutionRows(const CellContext &ctx, const MetaResult &m) {
  std::ostringstream o;
  auto ps = [](double s) {
    char b[32];
    std::snprintf(b, sizeof b, "%.4f", s * 1e12);
    return std::string(b);
  };
  auto g = [](double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.4g", v);
    return std::string(b);
  };
  for (auto &e : m.edges) {
    o << ctx.cell << '\t' << ctx.corner << '\t' << ctx.netlistKind << '\t' << e.edge << '\t'
      << ps(e.balance) << '\t' << g(e.bracket) << '\t' << ps(e.fit.tau) << '\t'
      << ps(e.latch.tau) << '\t' << ps(m.op.tauRc) << '\t' << g(e.agreement * 100) << '\t'
      << ps(e.fit.t0) << '\t' << ps(e.tw) << '\t' << ps(e.tRef) << '\t' << g(e.fit.dmin)
      << '\t' << g(e.fit.dmax) << '\t' << e.fit.nUsed << '\t' << ps(e.fit.rms) << '\t'
      << ps(e.fit.maxAbsResidual) << '\t' << ps(e.heldOut.worstError) << '\t'
      << (e.heldOut.pass ? "yes" : "no") << '\t' << ps(e.tauHalfStep) << '\t'
      << g(e.halfStepChange * 100) << '\n';
  }
  return o.str();
}

} // namespace notch::chr
