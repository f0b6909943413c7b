#include "char/Characterize.hh"

#include "char/Fault.hh"
#include "char/Kit.hh"
#include "char/LibertyBuild.hh"
#include "char/Metastability.hh"
#include "char/Nldm.hh"
#include "liberty/LibertyWriter.hh"
#include "qa/Findings.hh"
#include "report/AtomicFile.hh"
#include "report/Histogram.hh"

#include <chrono>
#include <cstdio>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;

namespace notch::chr {

std::string outputStem(const CharOptions &opt, const std::string &fullCell) {
  return opt.outDir + "/" + fullCell + "__" + opt.corner + "__" + opt.kind;
}

CellContext makeContext(const CharOptions &opt, const Kit &kit,
                        const liberty::LibertyLibrary &shipped) {
  CellContext ctx;
  ctx.kit = kit;
  ctx.shipped = &shipped;
  ctx.cell = kit.cellName(opt.cell);
  ctx.shippedCell = shipped.cell(ctx.cell);
  if (!ctx.shippedCell)
    throw std::runtime_error("CHAR-16 " + kit.libertyFor(opt.corner) + ": no cell " + ctx.cell);
  ctx.corner = opt.corner;
  ctx.netlistKind = opt.kind;
  if (opt.kind != "plain" && opt.kind != "extracted")
    throw std::runtime_error("CHAR-17 netlist kind must be plain or extracted, not " +
                             opt.kind);
  std::string netlist = opt.netlist.empty() ? kit.cellNetlist() : opt.netlist;
  ctx.dut = readSubckt(netlist, ctx.cell);
  std::string runTag;
  if (opt.doubleFeedbackLength) {
    auto nodes = latchNodes(opt.cellsDir + "/latch_nodes.tsv", ctx.cell);
    std::string dev = doubleFeedbackLength(ctx.dut, nodes.second);
    std::cerr << "notch: planted fault: " << ctx.cell << " device " << dev
              << " (master feedback pfet) at twice its length\n";
    runTag = "__fault_double_length";
  }
  const auto &oc = shipped.defaultConditions();
  ctx.vdd = oc.voltage;
  ctx.temperature = oc.temperature;
  ctx.templatesDir = fs::absolute(opt.templatesDir).string();
  ctx.cellsDir = fs::absolute(opt.cellsDir).string();
  ctx.runDir = fs::absolute(opt.runDir + "/" + ctx.cell + "__" + opt.corner + "__" + opt.kind +
                            runTag)
                   .string();
  ctx.cacheDir = fs::absolute(opt.cacheDir).string();
  ctx.jobs = opt.jobs;
  fs::create_directories(opt.outDir);
  stageNetlist(ctx);
  return ctx;
}

int characterize(const CharOptions &opt) {
  auto wall0 = std::chrono::steady_clock::now();
  Kit kit = findKit(opt.pdkRoot, opt.pdk, opt.library);
  liberty::LibertyLibrary shipped = liberty::readLibertyFile(kit.libertyFor(opt.corner));
  CellContext ctx = makeContext(opt, kit, shipped);

  CellModel model;
  model.cell = ctx.cell;
  model.corner = opt.corner;
  model.kind = opt.kind;
  std::vector<std::string> errors;
  spice::RunStats stats;
  std::vector<qa::Finding> findings;
  std::map<std::string, std::vector<double>> errClass; // class -> error %
  qa::Finding proto;
  proto.cell = ctx.cell;
  proto.corner = opt.corner;
  proto.kind = opt.kind;

  const liberty::TimingArc &cq = clockToQArc(*ctx.shippedCell);
  if (opt.steps.count("nldm")) {
    std::cerr << "notch: " << ctx.cell << " " << opt.kind << ": clock-to-Q NLDM\n";
    model.nldm = characterizeClockToQ(ctx, cq);
    errors.insert(errors.end(), model.nldm.errors.begin(), model.nldm.errors.end());
    stats += model.nldm.stats;
    for (auto &[name, t] : model.nldm.tables) {
      qa::Finding p = proto;
      p.pin = "Q";
      p.arc = "CLK->Q rising_edge";
      p.table = name;
      p.unit = "time_unit";
      auto s = cq.tables.find(name);
      auto rows = qa::compareTables(p, t, s == cq.tables.end() ? nullptr : &s->second,
                                    {opt.kind == "extracted" ? 0.10 : 0.25, 0});
      for (auto &r : rows) {
        if (r.hasShipped && std::isfinite(r.relError()))
          errClass[name.find("transition") != std::string::npos ? "transition" : "delay"]
              .push_back(r.relError() * 100);
      }
      findings.insert(findings.end(), rows.begin(), rows.end());
    }
  }
  if (opt.steps.count("constraint")) {
    std::cerr << "notch: " << ctx.cell << " " << opt.kind << ": setup/hold\n";
    model.constraints = characterizeConstraints(ctx, opt.constraint);
    errors.insert(errors.end(), model.constraints.errors.begin(),
                  model.constraints.errors.end());
    stats += model.constraints.stats;
    const liberty::LibertyPin *d = ctx.shippedCell->pin("D");
    for (auto &arc : model.constraints.arcs)
      for (auto &[name, t] : arc.tables) {
        const liberty::LibertyTable *s = nullptr;
        for (auto &st : d->timing)
          if (st.timing_type == arc.timing_type && st.tables.count(name))
            s = &st.tables.at(name);
        qa::Finding p = proto;
        p.pin = "D";
        p.arc = arc.timing_type;
        p.table = name;
        p.unit = "time_unit";
        liberty::LibertyTable measured = t;
        bool complete = measured.values.size() == t.rows() * t.cols();
        for (double v : measured.values)
          complete = complete && std::isfinite(v);
        if (!complete)
          continue;
        // Constraints sit near zero: differences under 10 ps are not reviewed.
        auto rows = qa::compareTables(p, measured, s, {0.25, 10e-12 / shipped.units.time});
        for (auto &r : rows)
          if (r.hasShipped && std::isfinite(r.relError()))
            errClass["constraint"].push_back(r.relError() * 100);
        findings.insert(findings.end(), rows.begin(), rows.end());
      }
  }
  if (opt.steps.count("power")) {
    std::cerr << "notch: " << ctx.cell << " " << opt.kind << ": hidden power\n";
    model.power = characterizeHiddenPower(ctx, opt.power);
    errors.insert(errors.end(), model.power.errors.begin(), model.power.errors.end());
    stats += model.power.stats;
    for (auto &arc : model.power.arcs) {
      const liberty::LibertyPin *sp = ctx.shippedCell->pin(arc.pin);
      for (auto &[name, t] : arc.tables) {
        // The shipped library has no `when` on these input-pin arcs: compare
        // with its state-independent table and say the conditional arc is new.
        const liberty::LibertyTable *s = nullptr;
        bool shippedWhen = false;
        for (auto &ip : sp->internal_power) {
          if (ip.when == arc.when)
            shippedWhen = true;
          if ((ip.when == arc.when || ip.when.empty()) && ip.tables.count(name))
            s = &ip.tables.at(name);
        }
        qa::Finding p = proto;
        p.pin = arc.pin;
        p.arc = "internal_power when " + arc.when;
        p.table = name;
        p.unit = "energy_unit";
        auto rows = qa::compareTables(p, t, s, {0.40, 0});
        for (auto &r : rows) {
          if (!shippedWhen)
            r.action = "add: shipped has no internal_power on " + arc.pin + " under when \"" +
                       arc.when + "\" with related_pg_pin; " + r.action;
          if (r.hasShipped && std::isfinite(r.relError()))
            errClass["power"].push_back(r.relError() * 100);
        }
        findings.insert(findings.end(), rows.begin(), rows.end());
      }
    }
  }

  MetaResult meta;
  bool haveMeta = false;
  if (opt.steps.count("meta")) {
    std::cerr << "notch: " << ctx.cell << " " << opt.kind << ": metastability\n";
    MetaOptions mo;
    if (opt.metaFault == "log10")
      mo.logBase = fit::LogBase::ten;
    // A planted circuit fault only has to move tau; it is not accepted.
    mo.halfStep = !opt.doubleFeedbackLength;
    meta = characterizeMetastability(ctx, mo);
    haveMeta = true;
    errors.insert(errors.end(), meta.errors.begin(), meta.errors.end());
    stats += meta.stats;
    for (auto &e : meta.edges) {
      qa::Finding f = proto;
      f.pin = "D";
      f.arc = "metastability D " + e.edge;
      f.table = "tau";
      f.point = "-";
      f.measured = ctx.toLibTime(e.fit.tau);
      f.hasShipped = false;
      f.unit = "time_unit";
      char b[256];
      std::snprintf(b, sizeof b,
                    "report: tau(fit) %.2f ps vs tau(latch) %.2f ps (%+.1f %%), TW %.3g ps; "
                    "the shipped library has no resolution model",
                    e.fit.tau * 1e12, e.latch.tau * 1e12, e.agreement * 100, e.tw * 1e12);
      f.action = b;
      if (std::abs(e.agreement) > 0.05)
        f.action = "review: Q's clock-to-Q and the master latch resolve with different tau; " +
                   f.action;
      findings.push_back(f);
    }
  }

  std::string stem = outputStem(opt, ctx.cell);
  auto lib = buildLibrary(shipped, libraryName(opt.library, opt.corner, opt.kind), {&model});
  liberty::writeLibertyFile(stem + ".lib", *lib);
  if (!model.nldm.heldOut.empty()) {
    liberty::LibertyLibrary written = liberty::readLibertyFile(stem + ".lib");
    const liberty::LibertyCell *wc = written.cell(ctx.cell);
    if (!wc)
      throw std::runtime_error("CHAR-20 " + stem + ".lib: written library has no " + ctx.cell);
    auto e = readHeldOutModel(*wc, model.nldm.heldOut);
    errors.insert(errors.end(), e.begin(), e.end());
  }
  qa::writeFindings(stem + ".findings.tsv", findings);

  std::ostringstream hist, fig;
  fig << "figure\tvalue\n";
  for (auto &[cls, e] : errClass) {
    hist << report::renderHistogram(ctx.cell + " " + opt.corner + " " + opt.kind + " " + cls,
                                    report::histogram(e))
         << "\n";
    std::vector<double> a;
    for (double x : e)
      a.push_back(std::abs(x));
    fig << "median_abs_error_pct." << cls << "\t" << qa::median(a) << "\n";
    fig << "points." << cls << "\t" << e.size() << "\n";
  }
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall0).count();
  if (!model.nldm.heldOut.empty()) {
    // Worst held-out error over its tolerance, per class (<= 1 passes).
    std::map<std::string, double> worst;
    std::map<std::string, int> count;
    for (auto &h : model.nldm.heldOut) {
      std::string cls = h.table.find("transition") != std::string::npos ? "transition" : "delay";
      worst[cls] = std::max(worst[cls], h.ratio());
      ++count[cls];
    }
    for (auto &[cls, w] : worst) {
      fig << "nldm_heldout_worst_over_tolerance." << cls << "\t" << w << "\n";
      fig << "nldm_heldout_points." << cls << "\t" << count[cls] << "\n";
    }
    report::writeFileAtomic(stem + ".heldout.tsv",
                heldOutHeader() + "\n" + heldOutRows(ctx, model.nldm.heldOut));
  }
  if (haveMeta) {
    report::writeFileAtomic(stem + ".resolution.tsv", resolutionHeader() + "\n" + resolutionRows(ctx, meta));
    for (auto &e : meta.edges) {
      fig << "tau_fit_ps." << e.edge << "\t" << e.fit.tau * 1e12 << "\n";
      fig << "tau_latch_ps." << e.edge << "\t" << e.latch.tau * 1e12 << "\n";
      fig << "tau_fit_vs_latch_abs_pct." << e.edge << "\t" << std::abs(e.agreement) * 100 << "\n";
      fig << "heldout_worst_over_tolerance." << e.edge << "\t"
          << (e.heldOut.checked.empty() ? std::nan("") : e.heldOut.worstRatio) << "\n";
      fig << "heldout_points." << e.edge << "\t" << e.heldOut.checked.size() << "\n";
      fig << "half_step_tau_change_pct." << e.edge << "\t" << e.halfStepChange * 100 << "\n";
      fig << "tw_ps." << e.edge << "\t" << e.tw * 1e12 << "\n";
    }
    fig << "tau_rc_ps\t" << meta.op.tauRc * 1e12 << "\n";
  }
  fig << "ngspice_processes\t" << stats.processes << "\n";
  fig << "points_run\t" << stats.pointsRun << "\n";
  fig << "points_cached\t" << stats.pointsCached << "\n";
  fig << "ngspice_analysis_s\t" << stats.analysisSeconds << "\n";
  fig << "ngspice_cpu_s\t" << stats.cpuSeconds << "\n";
  if (stats.cpuSeconds > 0)
    fig << "analysis_over_cpu\t" << stats.analysisSeconds / stats.cpuSeconds << "\n";
  fig << "wall_s\t" << wall << "\n";
  fig << "errors\t" << errors.size() << "\n";
  report::writeFileAtomic(stem + ".hist.txt", hist.str());
  report::writeFileAtomic(stem + ".figures.tsv", fig.str());
  for (auto &e : errors)
    std::cerr << "notch: error: " << e << "\n";
  std::cerr << "notch: wrote " << stem << ".{lib,findings.tsv,hist.txt,figures.tsv}\n";
  return errors.empty() ? 0 : 1;
}

} // namespace notch::chr
