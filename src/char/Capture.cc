#include "char/Capture.hh"

#include <algorithm>

namespace notch::chr {

double stepFor(double fastestRamp) {
  return std::clamp(fastestRamp / 10, 0.5e-12, 5e-12);
}

namespace {
const double kFirstEdge = 0.2e-9;
// Time for Q to settle: a generous bound from the load (20 kohm drive).
double settleTime(const CaptureStimulus &s) {
  return 1e-9 + 2 * std::max(s.clkSlew, s.dSlew) + 2e4 * s.load;
}
} // namespace

double captureEdgeTime(const CellContext &ctx, const CaptureStimulus &s) {
  double ph = s.halfPeriod > 0 ? s.halfPeriod : settleTime(s);
  return kFirstEdge + 2 * s.clkSlew + 2 * ph + ctx.inputFraction(true) * s.clkSlew;
}

bool capturesRise(CaptureKind k) {
  return k == CaptureKind::RiseSettled || k == CaptureKind::SetupRise ||
         k == CaptureKind::HoldFall;
}

bool dPostRises(CaptureKind k) {
  return k == CaptureKind::RiseSettled || k == CaptureKind::SetupRise ||
         k == CaptureKind::HoldRise;
}

deck::DeckTemplate captureDeck(const CellContext &ctx) {
  auto f = ctx.baseFill();
  f["FCLK"] = deck::paramValue(ctx.inputFraction(true));
  f["VTH_CLK"] = deck::paramValue(ctx.vdd * ctx.shipped->thresholds.input_rise / 100.0);
  return deck::fillTemplate(deck::loadTemplate(ctx.templatesDir + "/capture.sp"), f);
}

spice::Point capturePoint(const CellContext &ctx, CaptureKind kind,
                          const CaptureStimulus &s) {
  bool qRise = capturesRise(kind);
  // D before the first edge primes Q to the opposite of the captured value.
  double prime = qRise ? 0 : 1, pre = 0, post = 0;
  switch (kind) {
  case CaptureKind::RiseSettled: pre = 1; post = 1; break;
  case CaptureKind::FallSettled: pre = 0; post = 0; break;
  case CaptureKind::SetupRise: pre = 0; post = 1; break;
  case CaptureKind::SetupFall: pre = 1; post = 0; break;
  case CaptureKind::HoldRise: pre = 0; post = 1; break;
  case CaptureKind::HoldFall: pre = 1; post = 0; break;
  }
  double settle = settleTime(s);
  double ph = s.halfPeriod > 0 ? s.halfPeriod : settle;
  double t1 = kFirstEdge;
  double t2 = t1 + 2 * s.clkSlew + 2 * ph;
  double tpre = t1 + s.clkSlew + 0.25 * ph;
  double maxStep = s.maxStep > 0 ? s.maxStep : stepFor(std::min(s.clkSlew, s.dSlew));
  // The transient ends when what it measures is over: a fixed tail (the
  // metastability bench's), the measured window after the later of the
  // clock's and D's edges, or else the bound from the slews and load.
  double tail = s.tail > 0     ? s.tail
                : s.window > 0 ? std::max(s.toff, 0.0) + s.dSlew + s.window
                               : std::max(ph, std::abs(s.toff) + s.dSlew + settle);
  double tstop = t2 + s.clkSlew + tail;
  auto lv = ctx.slewLevels(qRise);
  spice::Point p;
  // Q's edges are counted from the first CLK fall: the prime edge's Q
  // transition has settled by then (ph covers it).
  p.params = {{"tclk", s.clkSlew}, {"td", s.dSlew},   {"t1", t1},
              {"ph", ph},          {"toff", s.toff},    {"tpre", tpre},
              {"cl", s.load},      {"dprime", prime},   {"dpre", pre},
              {"dpost", post},     {"fd", ctx.inputFraction(dPostRises(kind))},
              {"tend", tstop - 2 * maxStep}, {"vthq", ctx.outputThreshold(qRise)},
              {"vqfrom", lv.first}, {"vqto", lv.second}, {"tdmeas", t1 + s.clkSlew + ph}};
  p.options = {{"reltol", s.reltol}};
  p.subst["TSTEP"] = deck::paramValue(std::min(1e-12, maxStep));
  p.subst["TSTOP"] = deck::paramValue(tstop);
  p.subst["MAXSTEP"] = deck::paramValue(maxStep);
  return p;
}

bool captured(const CellContext &ctx, CaptureKind kind,
              const spice::PointResult &r) {
  auto it = r.values.find("qend");
  if (it == r.values.end())
    return false;
  bool high = it->second > ctx.vdd / 2;
  return high == capturesRise(kind);
}

} // namespace notch::chr
