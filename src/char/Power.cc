#include "char/Power.hh"

#include "char/Capture.hh"
#include "power/Energy.hh"

#include <algorithm>
#include <stdexcept>

namespace notch::chr {

// The shipped input-pin power grid (index_1 = input transition).
static liberty::LibertyTable shippedGrid(const CellContext &ctx,
                                         const std::string &pin) {
  const liberty::LibertyPin *p = ctx.shippedCell->pin(pin);
  if (p)
    for (auto &ip : p->internal_power)
      for (auto &[name, t] : ip.tables)
        if (!t.indices.empty()) {
          liberty::LibertyTable g;
          g.template_name = t.template_name;
          g.indices = {t.indices[0]};
          return g;
        }
  throw std::runtime_error("CHAR-9 shipped " + ctx.cell + " pin " + pin +
                           " has no internal_power grid");
}

PowerResult characterizeHiddenPower(const CellContext &ctx,
                                    const PowerOptions &opt) {
  PowerResult out;
  struct Bench {
    std::string toggle, hold;
  };
  const Bench benches[] = {{"CLK", "D"}, {"D", "CLK"}};
  // Q is loaded with the lightest load of the clock-to-Q grid.
  double qload = 0;
  if (auto q = ctx.shippedCell->pin("Q"))
    for (auto &t : q->timing)
      if (t.timing_type == "rising_edge" && t.tables.count("cell_rise"))
        qload = ctx.toFarad(t.tables.at("cell_rise").indices.at(1).at(0));
  for (auto &b : benches) {
    liberty::LibertyTable grid = shippedGrid(ctx, b.toggle);
    PinCap cap;
    int capCount = 0;
    // Both held states in one deck (the held level is a parameter): one
    // batch per toggling pin, high points first.
    auto f = ctx.baseFill();
    f["TOGGLE"] = b.toggle == "CLK" ? "clk" : "d";
    f["HOLD"] = b.hold == "CLK" ? "clk" : "d";
    f["QLOAD"] = deck::paramValue(qload);
    auto deck = deck::fillTemplate(deck::loadTemplate(ctx.templatesDir + "/power_toggle.sp"), f);
    std::vector<spice::Point> pts;
    std::vector<double> phs;
    for (bool high : {true, false})
      for (double s : grid.indices[0]) {
        double tin = ctx.fullRamp(s, true);
        double ph = 2e-9 + 4 * tin;
        double t1 = 0.2e-9;
        spice::Point p;
        p.params = {{"tin", tin}, {"t1", t1}, {"ph", ph}, {"hold", high ? 1.0 : 0.0}};
        auto v = [](double x) { return deck::paramValue(x); };
        double maxStep = stepFor(tin);
        p.subst = {{"TSTEP", v(std::min(1e-12, maxStep))},
                   {"TSTOP", v(t1 + 4 * ph + 0.1e-9)},
                   {"MAXSTEP", v(maxStep)}};
        pts.push_back(p);
        phs.push_back(ph);
      }
    spice::Runner runner(ctx.runnerOptions("power_" + b.toggle));
    auto all = runner.run(deck, pts);
    out.stats += runner.stats();
    const size_t n = grid.indices[0].size();
    for (bool high : {true, false}) {
      std::string step = "power_" + b.toggle + (high ? "_hi" : "_lo");
      std::vector<spice::PointResult> res(all.begin() + (high ? 0 : n),
                                          all.begin() + (high ? n : 2 * n));
      PowerArc arc;
      arc.pin = b.toggle;
      arc.when = high ? b.hold : "!" + b.hold;
      liberty::LibertyTable rise = grid, fall = grid;
      bool ok = true;
      double eUnit = ctx.shipped->units.energy();
      for (size_t i = 0; i < res.size(); ++i) {
        auto &r = res[i];
        if (!r.ok) {
          ok = false;
          out.errors.push_back(
              ctx.failure(step, "CHAR-10 point " + std::to_string(i) + ": " + r.error));
          continue;
        }
        auto er = power::edgeEnergy(ctx.vdd, r.values.at("i_rise"),
                                    r.values.at("ileak_hi"), phs[(high ? 0 : n) + i]);
        auto ef = power::edgeEnergy(ctx.vdd, r.values.at("i_fall"),
                                    r.values.at("ileak_lo"), phs[(high ? 0 : n) + i]);
        // When the held pin is D the toggling clock captures it; the state
        // after the rising CLK edge is settled, so rise/fall leakages are the
        // CLK-high and CLK-low states. For D toggling, hi/lo are D's states.
        rise.values.push_back(er.internal() / eUnit * opt.energyScaleFault);
        fall.values.push_back(ef.internal() / eUnit * opt.energyScaleFault);
        arc.leakageRise.push_back(er.leakage);
        arc.leakageFall.push_back(ef.leakage);
        // Input capacitance from the first (sharpest) transition.
        if (i == 0) {
          cap.rise += power::inputCapacitance(ctx.vdd, r.values.at("q_rise")) /
                      ctx.shipped->units.capacitance;
          cap.fall += power::inputCapacitance(ctx.vdd, r.values.at("q_fall")) /
                      ctx.shipped->units.capacitance;
          ++capCount;
        }
      }
      if (ok) {
        arc.tables["rise_power"] = rise;
        arc.tables["fall_power"] = fall;
        out.arcs.push_back(arc);
      }
    }
    if (capCount > 0) {
      cap.rise /= capCount;
      cap.fall /= capCount;
      out.pinCaps[b.toggle] = cap;
    }
  }
  return out;
}

} // namespace notch::chr
