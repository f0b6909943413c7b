#include "char/Constraint.hh"

#include "char/Capture.hh"
#include "search/Bracket.hh"

#include <cmath>
#include <stdexcept>

namespace notch::chr {

namespace {

struct Search {
  size_t arc;
  std::string table; // rise_constraint / fall_constraint
  size_t i1, i2;
  CaptureKind kind;
  CaptureStimulus stim;
  double target = 0; // s
  double tcqRef = 0;
  double tcqAtGood = 0;
};

bool isSetup(CaptureKind k) {
  return k == CaptureKind::SetupRise || k == CaptureKind::SetupFall;
}

} // namespace

ConstraintResult characterizeConstraints(const CellContext &ctx,
                                         const ConstraintOptions &opt) {
  ConstraintResult out;
  const liberty::LibertyPin *d = ctx.shippedCell->pin("D");
  if (!d)
    throw std::runtime_error("CHAR-4 shipped " + ctx.cell + " has no pin D");
  // Constraints are taken at the lightest load of the clock-to-Q grid.
  double load = 0;
  {
    const liberty::LibertyPin *q = ctx.shippedCell->pin("Q");
    for (auto &t : q ? q->timing : std::vector<liberty::TimingArc>())
      if (t.timing_type == "rising_edge" && t.tables.count("cell_rise"))
        load = ctx.toFarad(t.tables.at("cell_rise").indices.at(1).at(0));
  }
  if (load <= 0)
    throw std::runtime_error("CHAR-5 no clock-to-Q load grid for " + ctx.cell);

  std::vector<Search> searches;
  for (auto &t : d->timing) {
    if (t.timing_type != "setup_rising" && t.timing_type != "hold_rising")
      continue;
    if (t.violation_delay_degrade_pct <= 0)
      throw std::runtime_error("CHAR-6 shipped arc at line " + std::to_string(t.line) +
                               " has no violation_delay_degrade_pct");
    ConstraintArc arc;
    arc.timing_type = t.timing_type;
    arc.degradePct = t.violation_delay_degrade_pct;
    bool setup = t.timing_type == "setup_rising";
    for (auto &[name, tab] : t.tables) {
      if (name != "rise_constraint" && name != "fall_constraint")
        continue;
      bool rise = name == "rise_constraint"; // D rising
      CaptureKind kind = setup ? (rise ? CaptureKind::SetupRise : CaptureKind::SetupFall)
                               : (rise ? CaptureKind::HoldRise : CaptureKind::HoldFall);
      liberty::LibertyTable lt;
      lt.template_name = tab.template_name;
      lt.indices = tab.indices;
      if (opt.firstPointOnly)
        for (auto &ix : lt.indices)
          ix.resize(1);
      arc.tables[name] = lt;
      size_t n1 = lt.indices.size() > 0 ? lt.indices[0].size() : 1;
      size_t n2 = lt.indices.size() > 1 ? lt.indices[1].size() : 1;
      for (size_t i = 0; i < n1; ++i)
        for (size_t j = 0; j < n2; ++j) {
          Search s;
          s.arc = out.arcs.size();
          s.table = name;
          s.i1 = i;
          s.i2 = j;
          s.kind = kind;
          // index_1: related_pin_transition (CLK), index_2: constrained (D)
          s.stim.clkSlew = ctx.fullRamp(lt.indices[0][i], true);
          s.stim.dSlew = ctx.fullRamp(lt.indices.size() > 1 ? lt.indices[1][j]
                                                            : lt.indices[0][i],
                                      rise);
          s.stim.load = load;
          searches.push_back(s);
        }
    }
    out.arcs.push_back(arc);
  }

  // One half period for all: the searches share decks per kind.
  double maxSlew = 0;
  for (auto &s : searches)
    maxSlew = std::max({maxSlew, s.stim.clkSlew, s.stim.dSlew});
  double span = 0.3e-9 + 2 * maxSlew; // far enough from the edge to be clean
  for (auto &s : searches)
    s.stim.halfPeriod = 2 * span + 1e-9;

  deck::DeckTemplate deck = captureDeck(ctx);

  int round = 0;
  // Runs (search, toff) pairs, one batch per capture kind.
  auto runBatch = [&](const std::vector<std::pair<size_t, double>> &q) {
    std::vector<spice::Point> pts;
    for (auto &[i, toff] : q) {
      CaptureStimulus st = searches[i].stim;
      st.toff = toff;
      pts.push_back(capturePoint(ctx, searches[i].kind, st));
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
    double good = isSetup(searches[i].kind) ? -span : span;
    brackets[i].good = good;
    brackets[i].bad = -good;
    q0.emplace_back(i, good);
    q0.emplace_back(i, -good);
  }
  auto r0 = runBatch(q0);
  for (size_t i = 0; i < searches.size(); ++i) {
    auto &s = searches[i];
    const auto &g = r0[2 * i], &b = r0[2 * i + 1];
    if (!g.ok || !captured(ctx, s.kind, g) || !g.values.count("tcq")) {
      brackets[i].open = false;
      brackets[i].error = "reference point does not capture: " + g.error;
      continue;
    }
    s.tcqRef = g.values.at("tcq");
    s.target = s.tcqRef * (1 + out.arcs[s.arc].degradePct / 100.0);
    s.tcqAtGood = s.tcqRef;
    bool badFails = b.ok && (!captured(ctx, s.kind, b) || !b.values.count("tcq") ||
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
      bool pass = captured(ctx, s.kind, r[n]) && r[n].values.count("tcq") &&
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
    auto &tab = arc.tables[s.table];
    ConstraintPoint p;
    std::string what = arc.timing_type + " " + s.table + " (" +
                       std::to_string(s.i1) + "," + std::to_string(s.i2) + ")";
    if (!b.error.empty()) {
      out.errors.push_back(ctx.failure("constraint", "CHAR-7 " + what + ": " + b.error));
      continue;
    }
    double toff = b.good;
    p.value = ctx.toLibTime(isSetup(s.kind) ? -toff : toff);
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
    arc.points[s.table].push_back(p);
    if (tab.values.size() < tab.rows() * tab.cols())
      tab.values.resize(tab.rows() * tab.cols(), std::nan(""));
    tab.values[s.i1 * tab.cols() + s.i2] = p.value;
  }
  return out;
}

} // namespace notch::chr
