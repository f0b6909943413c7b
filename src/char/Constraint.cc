#include "char/Constraint.hh"
#include "liberty/TableLookup.hh"

#include "char/Capture.hh"
#include "search/Bracket.hh"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace notch::chr {

namespace {

struct Search {
  size_t arc = 0;
  ConstraintRun run;
  double target = 0; // s
  double tcqRef = 0;
  double tcqAtGood = 0;
};

bool isSetup(CaptureKind k) {
  return k == CaptureKind::SetupRise || k == CaptureKind::SetupFall;
}

} // namespace

std::optional<CaptureKind> constraintKind(const std::string &timingType,
                                          const std::string &table) {
  if ((timingType != "setup_rising" && timingType != "hold_rising") ||
      (table != "rise_constraint" && table != "fall_constraint"))
    return std::nullopt;
  bool rise = table == "rise_constraint"; // D rising
  if (timingType == "setup_rising")
    return rise ? CaptureKind::SetupRise : CaptureKind::SetupFall;
  return rise ? CaptureKind::HoldRise : CaptureKind::HoldFall;
}

std::vector<ConstraintRun> planConstraintRuns(const CellContext &ctx,
                                              const std::vector<ConstraintGrid> &grids) {
  double load = ctx.lightestLoad();
  std::vector<ConstraintRun> runs;
  for (auto &g : grids) {
    auto kind = constraintKind(g.timing_type, g.table);
    if (!kind)
      throw std::runtime_error("CSTR-1 " + g.timing_type + " " + g.table +
                               " is not a setup/hold constraint table");
    const auto &ix = g.grid.indices;
    if (ix.empty() || ix[0].empty())
      throw std::runtime_error("CSTR-2 " + g.timing_type + " " + g.table + " at line " +
                               std::to_string(g.grid.line) + " has no index_1");
    for (size_t i = 0; i < g.grid.rows(); ++i)
      for (size_t j = 0; j < g.grid.cols(); ++j) {
        ConstraintRun r;
        r.timing_type = g.timing_type;
        r.table = g.table;
        r.i1 = i;
        r.i2 = j;
        r.kind = *kind;
        // kConstraintAxes: the clock's transition, then the constrained pin's
        r.stim.clkSlew = ctx.fullRamp(ix[0][i], true);
        r.stim.dSlew = ctx.fullRamp(ix.size() > 1 ? ix[1][j] : ix[0][i], dPostRises(*kind));
        r.stim.load = load;
        runs.push_back(r);
      }
  }
  // Each run's half period and far-good offset from its own slower ramp,
  // never from the other points planned with it: a point's stimulus, and so
  // its written value, is the same whichever grid it is searched in (CI's
  // first point alone, make's full grid).
  for (auto &r : runs) {
    double span = 0.3e-9 + 2 * std::max(r.stim.clkSlew, r.stim.dSlew); // clear of the edge
    r.stim.halfPeriod = 2 * span + 1e-9;
    r.farGood = isSetup(r.kind) ? -span : span;
  }
  return runs;
}

double constraintOffset(const CellContext &ctx, CaptureKind kind, double value) {
  double t = ctx.toSeconds(value);
  return isSetup(kind) ? -t : t;
}

double constraintValue(const CellContext &ctx, CaptureKind kind, double toff) {
  return ctx.toLibTime(isSetup(kind) ? -toff : toff);
}

ConstraintResult characterizeConstraints(const CellContext &ctx,
                                         const ConstraintOptions &opt) {
  ConstraintResult out;
  std::vector<ConstraintGrid> grids;
  for (const plan::PlannedArc *a : ctx.plan.arcsOf(plan::Bench::setup_hold)) {
    const liberty::TimingArc &t = plan::timingOf(*ctx.shippedCell, *a, ctx.shipped->file);
    if (t.violation_delay_degrade_pct <= 0)
      throw std::runtime_error("CHAR-6 shipped arc at line " + std::to_string(t.line) +
                               " has no violation_delay_degrade_pct");
    ConstraintArc arc;
    arc.pin = a->pin;
    arc.related_pin = t.related_pin;
    arc.timing_type = t.timing_type;
    arc.degradePct = t.violation_delay_degrade_pct;
    for (auto &[name, tab] : t.tables) {
      if (!constraintKind(t.timing_type, name))
        continue;
      // NOTCH's order (the clock's transition, then D's), whatever the
      // template's; a one-index template is the same slew for both.
      const liberty::LibertyTable ordered = liberty::inOrder(tab, kConstraintAxes);
      liberty::LibertyTable lt;
      lt.template_name = tab.template_name;
      lt.indices = ordered.indices;
      lt.variables = ordered.variables;
      lt.line = tab.line;
      if (opt.firstPointOnly)
        for (auto &ix : lt.indices)
          ix.resize(1);
      arc.tables[name] = lt;
      grids.push_back({t.timing_type, name, lt});
    }
    out.arcs.push_back(arc);
  }
  std::vector<Search> searches;
  for (auto &r : planConstraintRuns(ctx, grids)) {
    Search s;
    s.run = r;
    for (size_t a = 0; a < out.arcs.size(); ++a)
      if (out.arcs[a].timing_type == r.timing_type)
        s.arc = a;
    searches.push_back(s);
  }

  deck::DeckTemplate deck = captureDeck(ctx);

  int round = 0;
  // Runs (search, toff) pairs, one batch per capture kind.
  auto runBatch = [&](const std::vector<std::pair<size_t, double>> &q) {
    std::vector<spice::Point> pts;
    for (auto &[i, toff] : q) {
      CaptureStimulus st = searches[i].run.stim;
      st.toff = toff;
      pts.push_back(capturePoint(ctx, searches[i].run.kind, st));
    }
    spice::Runner runner(ctx.runnerOptions("constraint/r" + std::to_string(round)));
    auto res = runner.run(deck, pts);
    out.stats += runner.stats();
    ++round;
    return res;
  };

  // Round 0: the far-good reference and the far-bad end of every search.
  std::vector<search::Bracket> brackets(searches.size());
  std::vector<std::pair<size_t, double>> q0;
  for (size_t i = 0; i < searches.size(); ++i) {
    double good = searches[i].run.farGood;
    brackets[i].good = good;
    brackets[i].bad = -good;
    q0.emplace_back(i, good);
    q0.emplace_back(i, -good);
  }
  auto r0 = runBatch(q0);
  for (size_t i = 0; i < searches.size(); ++i) {
    auto &s = searches[i];
    const auto &g = r0[2 * i], &b = r0[2 * i + 1];
    if (!g.ok || !captured(ctx, s.run.kind, g) || !g.values.count("tcq")) {
      brackets[i].open = false;
      brackets[i].error = "reference point does not capture: " + g.error;
      continue;
    }
    s.tcqRef = g.values.at("tcq");
    s.target = s.tcqRef * (1 + out.arcs[s.arc].degradePct / 100.0);
    s.tcqAtGood = s.tcqRef;
    bool badFails = b.ok && (!captured(ctx, s.run.kind, b) || !b.values.count("tcq") ||
                             b.values.at("tcq") > s.target);
    if (!badFails) {
      brackets[i].open = false;
      brackets[i].error = "far end does not violate: " + b.error;
    }
  }

  search::BatchEval eval = [&](const std::vector<std::pair<size_t, double>> &q) {
    auto r = runBatch(q);
    std::vector<search::Outcome> o;
    for (size_t n = 0; n < q.size(); ++n) {
      auto &s = searches[q[n].first];
      if (!r[n].ok) {
        o.push_back(search::Outcome::Error);
        continue;
      }
      bool pass = captured(ctx, s.run.kind, r[n]) && r[n].values.count("tcq") &&
                  r[n].values.at("tcq") <= s.target;
      if (pass) // remember the tcq nearest the boundary (last pass in order)
        s.tcqAtGood = r[n].values.at("tcq");
      o.push_back(pass ? search::Outcome::Pass : search::Outcome::Fail);
    }
    return o;
  };
  search::KSectionOptions ko;
  ko.pointsPerRound = opt.pointsPerRound;
  ko.workers = ctx.jobs;
  ko.resolution = opt.resolution;
  ko.maxRounds = opt.maxRounds;
  search::kSection(brackets, eval, ko);

  for (size_t i = 0; i < searches.size(); ++i) {
    auto &s = searches[i];
    auto &b = brackets[i];
    auto &arc = out.arcs[s.arc];
    auto &tab = arc.tables[s.run.table];
    ConstraintPoint p;
    std::string what = arc.timing_type + " " + s.run.table + " (" +
                       std::to_string(s.run.i1) + "," + std::to_string(s.run.i2) + ")";
    if (!b.error.empty()) {
      out.errors.push_back(ctx.failure("constraint", "CHAR-7 " + what + ": " + b.error));
      continue;
    }
    double toff = b.good;
    p.value = constraintValue(ctx, s.run.kind, toff);
    p.tcqRef = s.tcqRef;
    p.tcqAtGood = s.tcqAtGood;
    p.residual = (s.tcqAtGood - s.target) / s.target;
    p.width = b.width();
    if (std::abs(p.residual) > opt.maxResidual) {
      out.errors.push_back(ctx.failure("constraint", "CHAR-8 " + what + ": residual " +
                                       std::to_string(p.residual * 100) +
                                       " % at the found offset"));
      continue;
    }
    arc.points[s.run.table].push_back(p);
    if (tab.values.size() < tab.rows() * tab.cols())
      tab.values.resize(tab.rows() * tab.cols(), std::nan(""));
    tab.values[s.run.i1 * tab.cols() + s.run.i2] = p.value;
  }
  return out;
}

} // namespace notch::chr
