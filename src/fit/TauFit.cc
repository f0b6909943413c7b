#include "fit/TauFit.hh"
#include "qa/Deviation.hh"

#include <algorithm>
#include <cmath>
#include <numeric>

namespace notch::fit {

namespace {
constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// LS of y = t0 - tau * x over the given (x, y); fills t0, tau, residuals.
bool lsLine(const std::vector<double>& x, const std::vector<double>& y,
            double& t0, double& tau, std::vector<double>& res) {
  const std::size_t n = x.size();
  if (n < 2) return false;
  Eigen::MatrixXd A(n, 2);
  Eigen::VectorXd b(n);
  for (std::size_t i = 0; i < n; ++i) {
    A(i, 0) = 1.0;
    A(i, 1) = -x[i];
    b(i) = y[i];
  }
  Eigen::Vector2d p = A.colPivHouseholderQr().solve(b);
  t0 = p(0);
  tau = p(1);
  if (!std::isfinite(t0) || !std::isfinite(tau)) return false;
  res.resize(n);
  for (std::size_t i = 0; i < n; ++i) res[i] = y[i] - (t0 - tau * x[i]);
  return true;
}

struct Pt {
  double ad;  // |delta|
  double y;
  std::size_t idx;
};

LogLinearFit fitOver(const std::vector<Pt>& pts, std::size_t lo, std::size_t hi) {
  LogLinearFit f;
  std::vector<double> x, y;
  for (std::size_t i = lo; i < hi; ++i) {
    x.push_back(lnOffset(pts[i].ad));
    y.push_back(pts[i].y);
  }
  std::vector<double> res;
  if (!lsLine(x, y, f.t0, f.tau, res)) return f;
  f.ok = true;
  f.nUsed = hi - lo;
  f.dmin = pts[lo].ad;
  f.dmax = pts[hi - 1].ad;
  f.residuals = res;
  for (std::size_t i = lo; i < hi; ++i) f.indices.push_back(pts[i].idx);
  double ss = 0, mx = 0;
  for (double r : res) {
    ss += r * r;
    mx = std::max(mx, std::fabs(r));
  }
  f.rms = std::sqrt(ss / res.size());
  f.maxAbsResidual = mx;
  return f;
}

std::vector<Pt> cleanSorted(const std::vector<double>& delta,
                            const std::vector<double>& tcq) {
  std::vector<Pt> pts;
  const std::size_t n = std::min(delta.size(), tcq.size());
  for (std::size_t i = 0; i < n; ++i) {
    if (!std::isfinite(delta[i]) || !std::isfinite(tcq[i]) || delta[i] == 0.0)
      continue;
    pts.push_back({std::fabs(delta[i]), tcq[i], i});
  }
  std::stable_sort(pts.begin(), pts.end(),
                   [](const Pt& a, const Pt& b) { return a.ad < b.ad; });
  return pts;
}

double boundFor(const WindowRule& r, double tau) {
  return std::max(r.maxResidualFrac * std::fabs(tau), r.maxResidualAbs);
}
}  // namespace

double lnOffset(double absDelta) { return std::log(absDelta); }

double offsetOfLn(double y) { return std::exp(y); }

LogLinearFit fitLogLinearAll(const std::vector<double>& delta,
                             const std::vector<double>& tcq) {
  auto pts = cleanSorted(delta, tcq);
  if (pts.size() < 2)
    return LogLinearFit();
  return fitOver(pts, 0, pts.size());
}

LogLinearFit fitLogLinear(const std::vector<double>& delta,
                          const std::vector<double>& tcq, const WindowRule& rule) {
  LogLinearFit none;
  auto pts = cleanSorted(delta, tcq);
  const std::size_t m = std::max<std::size_t>(rule.minPoints, 2);
  if (pts.size() < m) return none;

  // Seed.
  std::size_t lo = 0;
  LogLinearFit best;
  for (; lo + m <= pts.size(); ++lo) {
    LogLinearFit f = fitOver(pts, lo, lo + m);
    if (f.ok && f.maxAbsResidual <= boundFor(rule, f.tau)) {
      best = f;
      best.bound = boundFor(rule, f.tau);
      break;
    }
  }
  if (!best.ok) return none;
  best.skippedLow = lo;

  // Grow.
  for (std::size_t hi = lo + m + 1; hi <= pts.size(); ++hi) {
    LogLinearFit f = fitOver(pts, lo, hi);
    const double b = boundFor(rule, f.tau);
    if (!f.ok || f.maxAbsResidual > b) break;
    best = f;
    best.bound = b;
    best.skippedLow = lo;
  }
  return best;
}

double predict(const LogLinearFit& fit, double delta) {
  return fit.t0 - fit.tau * lnOffset(std::fabs(delta));
}

const char* regionName(Region r) {
  switch (r) {
    case Region::deep: return "deep";
    case Region::inside: return "inside";
    case Region::shallow: return "shallow";
    case Region::beyond: return "beyond";
  }
  return "?";
}

Region regionOf(const LogLinearFit& fit, double delta, double shallowDecades) {
  const double ad = std::fabs(delta);
  if (ad < fit.dmin) return Region::deep;
  if (ad <= fit.dmax) return Region::inside;
  if (ad <= fit.dmax * std::pow(10.0, shallowDecades)) return Region::shallow;
  return Region::beyond;
}

double HeldOutPoint::ratio() const {
  if (!std::isfinite(tcq) || !std::isfinite(model) || !(tolerance > 0)) return kNaN;
  return std::fabs(model - tcq) / tolerance;
}

std::vector<HeldOutPoint> predictHeldOut(const LogLinearFit& fit,
                                         const std::vector<double>& delta,
                                         const std::vector<double>& tcq,
                                         double relTol, double absTol,
                                         double shallowDecades) {
  std::vector<HeldOutPoint> out;
  const std::size_t n = std::min(delta.size(), tcq.size());
  for (std::size_t i = 0; i < n; ++i) {
    HeldOutPoint p;
    p.delta = delta[i];
    p.tcq = tcq[i];
    p.model = fit.ok ? predict(fit, delta[i]) : kNaN;
    p.tolerance = std::isfinite(tcq[i]) ? qa::tolerance(tcq[i], relTol, absTol) : kNaN;
    p.region = fit.ok ? regionOf(fit, delta[i], shallowDecades) : Region::beyond;
    out.push_back(p);
  }
  return out;
}

double worstRatio(const std::vector<HeldOutPoint>& points, Region region) {
  double worst = kNaN;
  bool any = false;
  for (const auto& p : points) {
    if (p.region != region) continue;
    const double r = p.ratio();
    if (!std::isfinite(r)) return kNaN;
    worst = any ? std::max(worst, r) : r;
    any = true;
  }
  return worst;
}

// ---- latch-node method ---------------------------------------------------

namespace {
// First time >= tStart at which |d| reaches level, searching from index k0;
// interpolated linearly in ln|d|.  Returns index of the sample at/after the
// crossing in kOut, or false.
bool firstReach(const std::vector<double>& t, const std::vector<double>& d,
                double level, double tStart, std::size_t k0, double& tc,
                std::size_t& kOut) {
  for (std::size_t k = k0; k < t.size(); ++k) {
    if (t[k] < tStart || std::fabs(d[k]) < level) continue;
    const double b = std::fabs(d[k]);
    const double a = k > 0 ? std::fabs(d[k - 1]) : 0.0;
    if (k > 0 && t[k - 1] >= tStart && a > 0.0 && a < level) {
      const double f = (std::log(level) - std::log(a)) / (std::log(b) - std::log(a));
      tc = t[k - 1] + f * (t[k] - t[k - 1]);
    } else {
      tc = t[k];
    }
    kOut = k;
    return true;
  }
  return false;
}
}  // namespace

DivergenceFit tauFromLatchDivergence(const std::vector<double>& time,
                                     const std::vector<double>& diff,
                                     const DivergenceRule& rule) {
  DivergenceFit f;
  const std::size_t n = std::min(time.size(), diff.size());
  if (n < 3 || !(rule.vHi > rule.vLo) || !(rule.vLo > 0)) return f;
  std::vector<double> t(time.begin(), time.begin() + n), d(diff.begin(), diff.begin() + n);
  std::size_t ky = 0, kx = 0;
  if (!firstReach(t, d, rule.vLo, rule.tStart, 0, f.ty, ky)) return f;
  if (!firstReach(t, d, rule.vHi, f.ty, ky, f.tx, kx)) return f;
  f.Vy = rule.vLo;
  f.Vx = rule.vHi;
  f.tau = (f.tx - f.ty) / std::log(f.Vx / f.Vy);
  // LS of ln|D| against t over the samples inside [ty, tx].
  std::vector<double> xs, ys;
  for (std::size_t k = ky; k < kx && k < n; ++k)
    if (d[k] != 0.0) {
      xs.push_back(t[k]);
      ys.push_back(std::log(std::fabs(d[k])));
    }
  f.nSamples = xs.size();
  if (xs.size() >= 3) {
    const double mx = std::accumulate(xs.begin(), xs.end(), 0.0) / xs.size();
    const double my = std::accumulate(ys.begin(), ys.end(), 0.0) / ys.size();
    double sxx = 0, sxy = 0, syy = 0;
    for (std::size_t i = 0; i < xs.size(); ++i) {
      sxx += (xs[i] - mx) * (xs[i] - mx);
      sxy += (xs[i] - mx) * (ys[i] - my);
      syy += (ys[i] - my) * (ys[i] - my);
    }
    if (sxx > 0 && syy > 0) {
      const double slope = sxy / sxx;
      f.tauLs = 1.0 / slope;
      f.r2 = (sxy * sxy) / (sxx * syy);
    }
  }
  f.ok = std::isfinite(f.tau) && f.tau > 0;
  return f;
}

void latchDivergence(const std::vector<double>& tA, const std::vector<double>& yA,
                     const std::vector<double>& tB, const std::vector<double>& yB,
                     std::vector<double>& tOut, std::vector<double>& dOut) {
  tOut.clear();
  dOut.clear();
  const std::size_t na = std::min(tA.size(), yA.size());
  const std::size_t nb = std::min(tB.size(), yB.size());
  if (na < 2 || nb < 2) return;
  const double t0 = std::max(tA.front(), tB.front());
  const double t1 = std::min(tA[na - 1], tB[nb - 1]);
  std::vector<double> grid;
  grid.reserve(na + nb);
  for (std::size_t i = 0; i < na; ++i)
    if (tA[i] >= t0 && tA[i] <= t1) grid.push_back(tA[i]);
  for (std::size_t i = 0; i < nb; ++i)
    if (tB[i] >= t0 && tB[i] <= t1) grid.push_back(tB[i]);
  std::sort(grid.begin(), grid.end());
  grid.erase(std::unique(grid.begin(), grid.end()), grid.end());
  auto interp = [](const std::vector<double>& t, const std::vector<double>& y,
                   std::size_t n, double x, std::size_t& k) {
    while (k + 1 < n && t[k + 1] < x) ++k;
    if (k + 1 >= n) return y[n - 1];
    const double dt = t[k + 1] - t[k];
    if (dt <= 0) return y[k + 1];
    const double f = (x - t[k]) / dt;
    return y[k] + std::clamp(f, 0.0, 1.0) * (y[k + 1] - y[k]);
  };
  std::size_t ka = 0, kb = 0;
  for (double x : grid) {
    tOut.push_back(x);
    dOut.push_back(interp(tA, yA, na, x, ka) - interp(tB, yB, nb, x, kb));
  }
}

// ---- kicked latch ----------------------------------------------------------

KickFit tauFromKick(const std::vector<double>& level, const std::vector<double>& time,
                    const KickRule& rule) {
  KickFit f;
  const std::size_t n = std::min(level.size(), time.size());
  for (std::size_t i = 0; i + 1 < n; ++i) {
    const double dt = time[i + 1] - time[i];
    const bool usable = level[i] > 0 && level[i + 1] > level[i] && std::isfinite(dt) && dt > 0;
    f.segmentTau.push_back(usable ? dt / std::log(level[i + 1] / level[i]) : kNaN);
  }
  bool found = false;
  for (std::size_t a = 0; a + 1 < n; ++a) {
    double mn = kNaN, mx = kNaN;
    for (std::size_t b = a + 1; b < n; ++b) {
      const double s = f.segmentTau[b - 1];
      if (!std::isfinite(s)) break;
      mn = b == a + 1 ? s : std::min(mn, s);
      mx = b == a + 1 ? s : std::max(mx, s);
      std::vector<double> x, y, res;
      for (std::size_t k = a; k <= b; ++k) {
        x.push_back(-std::log(level[k]));  // lsLine fits y = t0 - tau * x
        y.push_back(time[k]);
      }
      double t0 = 0, tau = 0;
      if (!lsLine(x, y, t0, tau, res) || !(tau > 0)) continue;
      const double spread = (mx - mn) / tau;
      if (spread > rule.maxSpread) break;  // a wider window only spreads more
      const double dec = std::log10(level[b] / level[a]);
      if (!found || dec > f.decades + 1e-12 ||
          (std::fabs(dec - f.decades) <= 1e-12 && spread < f.spread)) {
        found = true;
        f.tau = tau;
        f.lo = level[a];
        f.hi = level[b];
        f.first = a;
        f.last = b;
        f.decades = dec;
        f.spread = spread;
      }
    }
  }
  f.ok = found && f.decades >= rule.minDecades - 1e-9;
  return f;
}

double tauBetweenLevels(const std::vector<double>& level, const std::vector<double>& time,
                        double vLo, double vHi) {
  auto at = [&](double v) {
    for (std::size_t i = 0; i < std::min(level.size(), time.size()); ++i)
      if (std::fabs(level[i] / v - 1) <= 1e-9) return time[i];
    return kNaN;
  };
  if (!(vHi > vLo) || !(vLo > 0)) return kNaN;
  return (at(vHi) - at(vLo)) / std::log(vHi / vLo);
}

double localTau(const std::vector<double>& delta, const std::vector<double>& tcq, double dLo,
                double dHi) {
  std::vector<double> d, t;
  for (std::size_t i = 0; i < std::min(delta.size(), tcq.size()); ++i)
    if (std::fabs(delta[i]) >= dLo * (1 - 1e-9) && std::fabs(delta[i]) <= dHi * (1 + 1e-9)) {
      d.push_back(delta[i]);
      t.push_back(tcq[i]);
    }
  return fitLogLinearAll(d, t).tau;
}

// ---- operating-point estimates -------------------------------------------

double tauFromOperatingPoint(double C, double G) {
  if (!(G < 0.0) || !(C > 0.0)) return kNaN;
  return C / (-G);
}

double tauRcOverAMinus1(double R, double C, double A) {
  if (!(A > 1.0) || !(R > 0.0) || !(C > 0.0)) return kNaN;
  return R * C / (A - 1.0);
}

double tauFromTwoNode(const Eigen::Matrix2d& G, const Eigen::Matrix2d& C) {
  // det(G + sC) = a s^2 + b s + c
  const double a = C.determinant();
  const double b = G(0, 0) * C(1, 1) + C(0, 0) * G(1, 1) - G(0, 1) * C(1, 0) -
                   C(0, 1) * G(1, 0);
  const double c = G.determinant();
  std::vector<double> roots;
  if (std::fabs(a) < 1e-300) {
    if (b != 0.0) roots.push_back(-c / b);
  } else {
    const double disc = b * b - 4 * a * c;
    if (disc >= 0) {
      const double sq = std::sqrt(disc);
      // numerically stable pair
      const double q = -0.5 * (b + std::copysign(sq, b));
      if (q != 0.0) {
        roots.push_back(q / a);
        roots.push_back(c / q);
      } else {
        roots.push_back(0.0);
      }
    }
  }
  double best = 0.0;
  for (double s : roots)
    if (s > best) best = s;
  return best > 0.0 ? 1.0 / best : kNaN;
}

double tauFromPoles(const std::vector<std::complex<double>>& poles, double imagTol) {
  double best = 0.0;
  for (const auto& p : poles)
    if (p.real() > 0.0 && std::fabs(p.imag()) <= imagTol * p.real() && p.real() > best)
      best = p.real();
  return best > 0.0 ? 1.0 / best : kNaN;
}

double metastabilityWindow(const LogLinearFit& fit, double tRef, int sides) {
  if (!fit.ok || !(fit.tau > 0)) return kNaN;
  return sides * offsetOfLn((fit.t0 - tRef) / fit.tau);
}

}  // namespace notch::fit
