// notch: command line. Arguments are checked here; the work is in src/.
//   notch char  --cell C --corner K [--kind plain|extracted] [--netlist F]
//               [--out D] [--run D] [--cache D] [--jobs N]
//               [--steps nldm,constraint,power,meta] [--constraint-grid full|first]
//               [--fault log10|energy-unit|double-length|cap-double|setup-low|
//                        when-swap:PIN|power-swap:PIN] [--runner session|batch]
//   notch path  --cell C --corner K --sta STA_LOG [--kind K] [--netlist F]
//               [--out D] [--run D] [--cache D] [--jobs N]
//   notch merge --out F --name N FILE...
//   notch gate  --spec tests/ci/gates.tsv --gaps GAPS.tsv --out D --cells C,..
//               --corners K,.. [--kinds plain,extracted] [--listing FILE]
//   notch mtbf  --tau S --tw S --fclk HZ --fdata HZ --period S --setup S
//               --tcq S [--stages N]
//   notch spec  header LIB CORNER [CELL] | path SETTINGS STA_LOG |
//               rc TABLE CORNER RECORD       (src/check/Spec.hh; exit 1 on a mismatch)
#include "char/Characterize.hh"
#include "char/Fault.hh"
#include "char/LibertyBuild.hh"
#include "char/Path.hh"
#include "check/Spec.hh"
#include "liberty/LibertyWriter.hh"
#include "mtbf/Mtbf.hh"
#include "gate/Engine.hh"
#include "qa/Gaps.hh"
#include "report/AtomicFile.hh"

#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace notch;

namespace {

struct Args {
  std::map<std::string, std::string> opts;
  std::vector<std::string> rest;
};

Args parse(int argc, char **argv, int from, const std::vector<std::string> &known) {
  Args a;
  for (int i = from; i < argc; ++i) {
    std::string s = argv[i];
    if (s.rfind("--", 0) == 0) {
      std::string k = s.substr(2);
      bool ok = false;
      for (auto &n : known)
        ok = ok || n == k;
      if (!ok)
        throw std::runtime_error("CLI-1 unknown option " + s);
      if (i + 1 >= argc)
        throw std::runtime_error("CLI-2 option " + s + " needs a value");
      a.opts[k] = argv[++i];
    } else {
      a.rest.push_back(s);
    }
  }
  return a;
}

std::string need(const Args &a, const std::string &k) {
  auto f = a.opts.find(k);
  if (f == a.opts.end())
    throw std::runtime_error("CLI-3 --" + k + " is required");
  return f->second;
}

std::string get(const Args &a, const std::string &k, const std::string &d) {
  auto f = a.opts.find(k);
  return f == a.opts.end() ? d : f->second;
}

double num(const Args &a, const std::string &k) {
  std::string v = need(a, k);
  char *end = nullptr;
  double x = std::strtod(v.c_str(), &end);
  if (end == v.c_str() || *end)
    throw std::runtime_error("CLI-4 --" + k + " wants a number, not '" + v + "'");
  return x;
}

std::string env(const char *n) {
  const char *v = std::getenv(n);
  return v ? v : "";
}

// The options char and path share: which cell, netlist, and where runs go.
chr::CharOptions cellOptions(const Args &a) {
  chr::CharOptions o;
  o.cell = need(a, "cell");
  o.corner = need(a, "corner");
  o.kind = get(a, "kind", "plain");
  o.netlist = get(a, "netlist", "");
  if (o.kind == "extracted" && o.netlist.empty())
    throw std::runtime_error("CLI-5 --kind extracted needs --netlist (Magic's netlist)");
  o.outDir = get(a, "out", "out");
  o.runDir = get(a, "run", "runs/default");
  o.cacheDir = get(a, "cache", "runs/cache");
  o.templatesDir = get(a, "templates", "templates");
  o.cellsDir = get(a, "cells", "cells");
  o.pdkRoot = get(a, "pdk-root", env("PDK_ROOT"));
  o.pdk = get(a, "pdk", env("PDK"));
  o.jobs = std::stoi(get(a, "jobs", "2"));
  return o;
}

int cmdChar(int argc, char **argv) {
  Args a = parse(argc, argv, 2,
                 {"cell", "corner", "kind", "netlist", "out", "run", "cache", "jobs", "steps",
                  "constraint-grid", "fault", "pdk-root", "pdk", "templates", "cells",
                  "runner"});
  chr::CharOptions o = cellOptions(a);
  o.runner = get(a, "runner", "session");
  if (o.runner != "session" && o.runner != "batch")
    throw std::runtime_error("CLI-8 --runner is session or batch");
  if (o.runner == "batch")
    chr::useFormerSearchWidths(o);
  if (a.opts.count("steps")) {
    o.steps.clear();
    std::stringstream ss(a.opts["steps"]);
    std::string s;
    while (std::getline(ss, s, ','))
      o.steps.insert(s);
  }
  std::string grid = get(a, "constraint-grid", "full");
  if (grid != "full" && grid != "first")
    throw std::runtime_error("CLI-6 --constraint-grid is full or first");
  o.constraint.firstPointOnly = grid == "first";
  std::string fault = get(a, "fault", "");
  if (fault == "energy-unit")
    o.power.energyScaleFault = 1000.0;
  else if (fault == "log10")
    o.metaFault = "log10";
  else if (fault == "double-length")
    o.doubleFeedbackLength = true;
  else if (chr::isWriteFault(fault))
    o.writeFault = fault;
  else if (!fault.empty())
    throw std::runtime_error("CLI-7 unknown --fault " + fault);
  return chr::characterize(o);
}

int cmdPath(int argc, char **argv) {
  Args a = parse(argc, argv, 2,
                 {"cell", "corner", "kind", "netlist", "out", "run", "cache", "jobs", "sta",
                  "pdk-root", "pdk", "templates", "cells"});
  return chr::pathCheck(cellOptions(a), need(a, "sta"));
}

int cmdMerge(int argc, char **argv) {
  Args a = parse(argc, argv, 2, {"out", "name"});
  if (a.rest.empty())
    throw std::runtime_error("CLI-8 merge needs input files");
  auto lib = chr::mergeLibraries(a.rest, need(a, "name"));
  liberty::writeLibertyFile(need(a, "out"), *lib);
  return 0;
}

int cmdMtbf(int argc, char **argv) {
  Args a = parse(argc, argv, 2,
                 {"tau", "tw", "fclk", "fdata", "period", "setup", "tcq", "stages"});
  int stages = std::stoi(get(a, "stages", "2"));
  mtbf::ResolutionModel m{num(a, "tau"), num(a, "tw")};
  double t = mtbf::resolutionTime(stages, num(a, "period"), num(a, "setup"), num(a, "tcq"));
  double rate = mtbf::entryRate(num(a, "fdata"), num(a, "fclk"), m.tw);
  std::cout << "entry_rate_per_s\t" << rate << "\nresolution_time_s\t" << t
            << "\nmtbf_s\t" << mtbf::mtbf(m, t, num(a, "fdata"), num(a, "fclk")) << "\n";
  return 0;
}

std::vector<std::string> list(const std::string &s) {
  std::vector<std::string> v;
  std::stringstream ss(s);
  for (std::string x; std::getline(ss, x, ',');)
    if (!x.empty())
      v.push_back(x);
  return v;
}

// Every gate of the spec on the sample's result files, through GAPS.tsv,
// each with its cases just past and just inside its limit.
int cmdGate(int argc, char **argv) {
  Args a = parse(argc, argv, 2, {"spec", "gaps", "out", "cells", "corners", "kinds", "listing"});
  gate::Sample s;
  s.cells = list(need(a, "cells"));
  s.corners = list(need(a, "corners"));
  s.kinds = list(get(a, "kinds", "plain,extracted"));
  s.out = need(a, "out");
  auto gates = gate::expand(gate::readSpec(need(a, "spec")), s);
  auto report = gate::evaluateAll(gates, qa::readGaps(need(a, "gaps")));
  std::cout << gate::renderReport(report);
  if (a.opts.count("listing"))
    report::writeFileAtomic(a.opts["listing"], gate::listingTsv(report));
  return report.ok() ? 0 : 1;
}

// The spec a written file or a run's settings read, against the shipped or
// committed value: each mismatch printed, exit 1 when there is one.
int cmdSpec(int argc, char **argv) {
  auto m = check::specMismatches(std::vector<std::string>(argv + 2, argv + argc));
  std::cout << check::mismatchTsv(m) << "spec: " << m.size() << " mismatches\n";
  return m.empty() ? 0 : 1;
}

} // namespace

int main(int argc, char **argv) {
  std::string cmd = argc > 1 ? argv[1] : "";
  try {
    if (cmd == "char")
      return cmdChar(argc, argv);
    if (cmd == "merge")
      return cmdMerge(argc, argv);
    if (cmd == "path")
      return cmdPath(argc, argv);
    if (cmd == "gate")
      return cmdGate(argc, argv);
    if (cmd == "mtbf")
      return cmdMtbf(argc, argv);
    if (cmd == "spec")
      return cmdSpec(argc, argv);
    std::cerr << "usage: notch char|path|merge|gate|mtbf|spec [options] (see src/cli/main.cc)\n";
    return 2;
  } catch (const std::exception &e) {
    std::cerr << "notch: " << e.what() << "\n";
    return 2;
  }
}
