#include "char/Nldm.hh"

#include "char/Capture.hh"

#include <stdexcept>

namespace notch::chr {

const liberty::TimingArc &clockToQArc(const liberty::LibertyCell &cell,
                                      const std::string &outPin) {
  const liberty::LibertyPin *p = cell.pin(outPin);
  if (p)
    for (auto &t : p->timing)
      if (t.timing_type == "rising_edge")
        return t;
  throw std::runtime_error("CHAR-1 shipped cell " + cell.name + " (line " +
                           std::to_string(cell.line) + ") has no rising_edge arc on " +
                           outPin);
}

NldmResult characterizeClockToQ(const CellContext &ctx,
                                const liberty::TimingArc &arc) {
  auto grid = arc.tables.find("cell_rise");
  if (grid == arc.tables.end() || grid->second.indices.size() != 2)
    throw std::runtime_error("CHAR-2 shipped arc at line " + std::to_string(arc.line) +
                             " has no two-index cell_rise to take the grid from");
  const auto &idx = grid->second.indices;
  NldmResult out;
  for (bool rise : {true, false}) {
    CaptureKind kind = rise ? CaptureKind::RiseSettled : CaptureKind::FallSettled;
    auto deck = captureDeck(ctx);
    std::vector<spice::Point> points;
    for (double slew : idx[0])
      for (double load : idx[1]) {
        CaptureStimulus s;
        s.clkSlew = ctx.fullRamp(slew, true);
        s.dSlew = s.clkSlew;
        s.load = ctx.toFarad(load);
        s.toff = 0; // D is settled (DPRE == DPOST)
        points.push_back(capturePoint(ctx, kind, s));
      }
    spice::Runner runner(ctx.runnerOptions(rise ? "nldm_rise" : "nldm_fall"));
    auto res = runner.run(deck, points);
    liberty::LibertyTable delay, trans;
    delay.template_name = trans.template_name = grid->second.template_name;
    delay.indices = trans.indices = idx;
    bool complete = true;
    for (size_t i = 0; i < res.size(); ++i) {
      const auto &r = res[i];
      bool ok = r.ok && r.values.count("tcq") && r.values.count("tq") &&
                captured(ctx, kind, r);
      if (!ok) {
        complete = false;
        out.errors.push_back("CHAR-3 " + ctx.cell + " " + (rise ? "cell_rise" : "cell_fall") +
                             " point (" + std::to_string(i / idx[1].size()) + "," +
                             std::to_string(i % idx[1].size()) + "): " +
                             (r.error.empty() ? "Q did not switch" : r.error));
        continue;
      }
      delay.values.push_back(ctx.toLibTime(r.values.at("tcq")));
      trans.values.push_back(ctx.toLibTime(r.values.at("tq")) /
                             ctx.shipped->thresholds.slew_derate);
    }
    if (complete) {
      out.tables[rise ? "cell_rise" : "cell_fall"] = delay;
      out.tables[rise ? "rise_transition" : "fall_transition"] = trans;
    }
    out.stats += runner.stats();
  }
  return out;
}

} // namespace notch::chr
