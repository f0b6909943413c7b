#include "check/PowerCheck.hh"

#include "char/Power.hh"
#include "liberty/BoolExpr.hh"
#include "liberty/TableLookup.hh"
#include "report/Units.hh"
#include "report/Text.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <stdexcept>

namespace notch::check {

using report::formatNumber;

namespace {

const char *const kTables[] = {"rise_power", "fall_power"};

std::string groupWhere(const std::string &file, const liberty::InternalPower &ip) {
  return file + " line " + std::to_string(ip.line);
}

// Energy of `runs` at a key, NaN when its run failed.
double energyAt(const DirectRuns &runs, const DirectKey &k, const std::string &table) {
  auto it = runs.find(k);
  if (it == runs.end())
    return std::numeric_limits<double>::quiet_NaN();
  return table == "rise_power" ? it->second.rise : it->second.fall;
}

} // namespace

HeldState heldState(const std::string &when, const std::string &toggle,
                    const liberty::LibertyCell &cell, const std::string &where) {
  auto refuse = [&](const std::string &why) {
    return std::runtime_error("PWRCHK-1 " + where + ": when \"" + when + "\" on pin " + toggle +
                              ": " + why);
  };
  liberty::PinLevel level;
  try {
    level = liberty::pinLevel(liberty::BoolExpr::parse(when));
  } catch (const liberty::BoolExprError &x) {
    throw refuse(std::string(x.what()) +
                 "; the power check derives the held pin's level from one pin literal");
  }
  const liberty::LibertyPin *p = cell.pin(level.pin);
  if (level.pin == toggle || !p || p->direction != "input")
    throw refuse("must name another input pin of " + cell.name);
  return {level.pin, level.high};
}

std::vector<double> geometricMidpoints(const std::vector<double> &index) {
  std::vector<double> m;
  for (size_t i = 0; i + 1 < index.size(); ++i) {
    if (!(index[i] > 0) || !(index[i + 1] > index[i]))
      throw std::runtime_error("PWRCHK-2 index " + formatNumber(index[i]) + ", " +
                               formatNumber(index[i + 1]) +
                               ": breakpoints must be positive and increasing");
    m.push_back(std::sqrt(index[i] * index[i + 1]));
  }
  return m;
}

std::map<std::pair<std::string, std::string>, std::vector<std::pair<bool, double>>>
plannedRuns(const liberty::LibertyCell &cell, const std::string &file,
            const std::string &supply) {
  std::map<std::pair<std::string, std::string>, std::set<std::pair<bool, double>>> need;
  for (auto &p : cell.pins)
    for (auto &ip : p.internal_power) {
      std::string where = groupWhere(file, ip);
      if (!ip.related_pin.empty() || p.direction != "input")
        throw std::runtime_error("PWRCHK-3 " + where + ": internal_power of " + p.name +
                                 " has related_pin " + ip.related_pin +
                                 "; the power bench runs input pins' own power only");
      if (ip.related_pg_pin != supply)
        throw std::runtime_error("PWRCHK-3 " + where + ": related_pg_pin \"" +
                                 ip.related_pg_pin + "\"; the power bench measures " + supply);
      HeldState h = heldState(ip.when, p.name, cell, where);
      int tables = 0;
      for (const char *name : kTables) {
        auto t = ip.tables.find(name);
        if (t == ip.tables.end())
          continue;
        ++tables;
        if (t->second.indices.size() != 1)
          throw std::runtime_error("PWRCHK-4 " + where + ": " + name +
                                   " must have one index (input transition)");
        for (double s : geometricMidpoints(t->second.indices[0]))
          for (bool high : {true, false})
            need[{p.name, h.pin}].insert({high, s});
      }
      if (tables == 0)
        throw std::runtime_error("PWRCHK-4 " + where + ": internal_power of " + p.name +
                                 " has neither rise_power nor fall_power");
    }
  std::map<std::pair<std::string, std::string>, std::vector<std::pair<bool, double>>> out;
  for (auto &[k, pts] : need) {
    auto &v = out[k];
    // High level first, as the bench orders its points.
    for (bool high : {true, false})
      for (auto &pt : pts)
        if (pt.first == high)
          v.push_back(pt);
  }
  return out;
}

CheckResult internalPowerRows(const liberty::LibertyCell &cell, const std::string &file,
                              const DirectRuns &runs, double floor, const std::string &unit,
                              const qa::Finding &proto) {
  CheckResult out;
  auto tolerance = [&](double ref) { return qa::tolerance(ref, 0.05, floor); };
  for (auto &p : cell.pins)
    for (auto &ip : p.internal_power) {
      HeldState h = heldState(ip.when, p.name, cell, groupWhere(file, ip));
      std::string other = (h.high ? "!" : "") + h.pin;
      for (const char *name : kTables) {
        auto t = ip.tables.find(name);
        if (t == ip.tables.end())
          continue;
        for (double s : geometricMidpoints(t->second.indices[0])) {
          CheckRow r;
          r.pin = p.name;
          r.arc = "internal_power when " + ip.when;
          r.table = name;
          r.point = formatNumber(s);
          r.unit = unit;
          r.value = liberty::lookup(t->second, s);
          CheckRow own = r, comp = r;
          own.cls = "internal_power." + p.name;
          own.reference = energyAt(runs, {p.name, h.pin, h.high, s}, name);
          own.tolerance = tolerance(own.reference);
          own.note = ip.when;
          comp.cls = "when_complement." + p.name;
          comp.reference = energyAt(runs, {p.name, h.pin, !h.high, s}, name);
          comp.tolerance = tolerance(comp.reference);
          comp.note = ip.when + ", run in " + other;
          if (comp.ratio() <= 1) {
            qa::Finding f = proto;
            f.pin = p.name;
            f.arc = r.arc;
            f.table = name;
            f.point = r.point;
            f.measured = r.value;
            f.hasShipped = false;
            f.unit = unit;
            f.floor = floor;
            char b[320];
            std::snprintf(b, sizeof b,
                          "review: the run with %s measures %.4g %s at transition %s, within "
                          "max(5 %%, 1 fJ) = %.3g %s of the %.4g %s written for when \"%s\": "
                          "the condition makes no difference there",
                          other.c_str(), comp.reference, unit.c_str(), r.point.c_str(),
                          comp.tolerance, unit.c_str(), r.value, unit.c_str(), ip.when.c_str());
            f.action = b;
            out.findings.push_back(f);
          }
          out.rows.push_back(own);
          out.rows.push_back(comp);
        }
      }
    }
  return out;
}

CheckResult checkInternalPower(const chr::CellContext &ctx, const liberty::LibertyCell &written,
                               const chr::CellModel &model, const chr::CharOptions &opt) {
  CheckResult out;
  const std::string file = chr::candidateFile(opt, ctx.cell);
  const double eUnit = ctx.shipped->units.energy();
  std::map<std::pair<std::string, std::string>, std::vector<std::pair<bool, double>>> needed;
  try {
    needed = plannedRuns(written, file, ctx.plan.named(plan::Role::power));
  } catch (const std::exception &e) {
    out.errors.push_back(ctx.failure("check_power", e.what()));
    return out;
  }
  // One bench per (toggling, held) pair, side by side on the shared workers.
  struct Job {
    std::string toggle, hold, step;
    std::vector<chr::PowerPoint> points;
    std::vector<chr::PowerEnergy> energies;
    spice::RunStats stats;
  };
  std::vector<Job> jobs;
  for (auto &[pins, pts] : needed) {
    Job j{pins.first, pins.second, "check_power_" + pins.first, {}, {}, {}};
    for (auto &[high, s] : pts)
      j.points.push_back({s, high});
    jobs.push_back(std::move(j));
  }
  std::vector<std::function<void()>> tasks;
  for (auto &j : jobs)
    tasks.push_back([&ctx, &j] {
      j.energies = chr::runPowerBench(ctx, j.toggle, j.hold, j.points, j.step, j.stats);
    });
  ctx.sideBySide(tasks);
  DirectRuns runs;
  for (auto &j : jobs) {
    out.stats += j.stats;
    for (size_t i = 0; i < j.points.size(); ++i) {
      const auto &pt = j.points[i];
      const auto &e = j.energies[i];
      if (!e.ok) {
        out.errors.push_back(ctx.failure(j.step, "PWRCHK-5 " + j.hold + " " +
                                                     (pt.holdHigh ? "high" : "low") +
                                                     ", transition " + formatNumber(pt.slew) +
                                                     ": " + e.error));
        continue;
      }
      runs[{j.toggle, j.hold, pt.holdHigh, pt.slew}] = {e.rise.internal() / eUnit,
                                                         e.fall.internal() / eUnit};
    }
  }
  qa::Finding proto;
  proto.cell = ctx.cell;
  proto.corner = opt.corner;
  proto.kind = opt.kind;
  CheckResult rows = internalPowerRows(written, file, runs, qa::ClassFloors{}.energy / eUnit,
                                       report::unitText(eUnit, "J"), proto);
  rows.errors = std::move(out.errors);
  rows.stats = out.stats;
  return rows;
}

} // namespace notch::check
