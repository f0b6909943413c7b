// notch: command line. Arguments are checked here; the work is in src/.
// `notch --help` and `notch <verb> --help` print the usage below.
#include "char/Characterize.hh"
#include "char/LibertyBuild.hh"
#include "char/Path.hh"
#include "check/Items.hh"
#include "char/Kit.hh"
#include "plan/CellPlan.hh"
#include "check/Spec.hh"
#include "liberty/LibertyWriter.hh"
#include "mtbf/Mtbf.hh"
#include "gate/Admission.hh"
#include "gate/Engine.hh"
#include "qa/Gaps.hh"
#include "report/AtomicFile.hh"

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace notch;

namespace {

// Each verb's options, as `--help` prints them (units: s, Hz; files by path).
const std::vector<std::pair<std::string, std::string>> kUsage = {
    {"char", "--cell C --corner K [--kind plain|extracted] [--netlist F]\n"
             "    [--out D] [--run D] [--cache D] [--jobs N]\n"
             "    [--steps nldm,constraint,power,meta] [--constraint-grid full|first]\n"
             "    [--runner session|batch] [--gates spec/gates.tsv]\n"
             "    [--path-settings spec/path_settings.tsv] [--tcl tcl]\n"
             "    measures one cell, corner and view, admits each arc by its gates and\n"
             "    writes <out>/<cell>__<corner>__<kind>.lib with the admitted arcs only"},
    {"plan", "--cell C [--corner K] [--cells cells]\n"
             "    the cell plan from the shipped Liberty: pins and roles, one line per\n"
             "    shipped timing and internal_power group with its bench or why not yet\n"
             "    (K: the first corner of cells/corners.txt unless given)"},
    {"path", "--cell C --corner K --sta STA_LOG [--kind K] [--netlist F]\n"
             "    [--out D] [--run D] [--cache D] [--jobs N]\n"
             "    OpenSTA's two-stage synchronizer against the same flops in ngspice"},
    {"merge", "--out F --name N FILE...   one library from per-cell files"},
    {"gate", "--spec FILE[@C+C],.. --gaps GAPS.tsv --out D --cells C,.. --corners K,..\n"
             "    [--kinds plain,extracted] [--grid first|full]\n"
             "    [--classes accuracy,figure,check] [--listing FILE]\n"
             "    every gate recomputed from a run's files, through the list"},
    {"arcs", "LIB CELL   the Liberty arcs the file holds for the cell"},
    {"cells", "LIB   the file's cells the flop benches measure (the cells a proof times)"},
    {"gaps", "show|release GAPS.tsv   the list by kind; release: exit 1 on any row"},
    {"items", "--items spec/items.tsv --gaps GAPS.tsv [--gates LISTING,..]\n"
              "    [--checks FILE] [--tests GTEST_XML]   the specification's items"},
    {"mtbf", "--tau S --tw S --fclk HZ --fdata HZ --period S --setup S --tcq S\n"
             "    [--stages N]   entry rate and MTBF of an N-stage chain"},
    {"spec", "header LIB CORNER [CELL] | path SETTINGS STA_LOG | rc TABLE CORNER RECORD\n"
             "    exit 1 on a mismatch"},
};

// The usage of one verb, or of all when `verb` is none of them.
std::string usage(const std::string &verb) {
  std::string out;
  for (auto &[v, text] : kUsage)
    if (verb == v || verb.empty())
      out += "notch " + v + " " + text + "\n";
  return out.empty() ? usage("") : out;
}

bool asksForHelp(int argc, char **argv) {
  for (int i = 1; i < argc; ++i)
    if (std::string(argv[i]) == "--help" || std::string(argv[i]) == "-h")
      return true;
  return false;
}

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
  o.gatesFile = get(a, "gates", o.gatesFile);
  o.pathSettings = get(a, "path-settings", o.pathSettings);
  o.tclDir = get(a, "tcl", o.tclDir);
  o.pdkRoot = get(a, "pdk-root", env("PDK_ROOT"));
  o.pdk = get(a, "pdk", env("PDK"));
  o.jobs = std::stoi(get(a, "jobs", "2"));
  return o;
}

int cmdChar(int argc, char **argv) {
  Args a = parse(argc, argv, 2,
                 {"cell", "corner", "kind", "netlist", "out", "run", "cache", "jobs", "steps",
                  "constraint-grid", "pdk-root", "pdk", "templates", "cells",
                  "runner", "gates", "path-settings", "tcl"});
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
  return chr::characterize(o);
}

int cmdPath(int argc, char **argv) {
  Args a = parse(argc, argv, 2,
                 {"cell", "corner", "kind", "netlist", "out", "run", "cache", "jobs", "sta",
                  "pdk-root", "pdk", "templates", "cells", "gates", "path-settings", "tcl"});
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
  Args a = parse(argc, argv, 2,
                 {"spec", "gaps", "out", "cells", "corners", "kinds", "grid", "classes", "listing"});
  gate::Sample s;
  s.cells = list(need(a, "cells"));
  s.corners = list(need(a, "corners"));
  s.kinds = list(get(a, "kinds", "plain,extracted"));
  s.out = need(a, "out");
  s.grid = get(a, "grid", "full");
  if (s.grid != "first" && s.grid != "full")
    throw std::runtime_error("CLI-9 --grid is first or full");
  // --spec FILE[@CELL+CELL],...: a list may hold to some of the cells only
  // (the planted faults' to the cell they are planted on).
  std::vector<gate::Gate> gates;
  std::vector<std::string> otherRuns;
  auto classes = list(get(a, "classes", "accuracy,figure,check"));
  for (auto &entry : list(need(a, "spec"))) {
    gate::Sample part = s;
    auto at = entry.find('@');
    if (at != std::string::npos) {
      part.cells.clear();
      std::stringstream cells(entry.substr(at + 1));
      for (std::string c; std::getline(cells, c, '+');)
        part.cells.push_back(c);
    }
    auto spec = gate::readSpec(entry.substr(0, at));
    for (auto &g : gate::expand(spec, part))
      for (auto &c : classes)
        if (qa::gateClass(c) == g.cls)
          gates.push_back(g);
    for (auto &id : gate::idsUnderEveryGrid(spec, part))
      otherRuns.push_back(id);
  }
  auto report = gate::evaluateAll(gates, qa::readGaps(need(a, "gaps")), otherRuns);
  std::cout << gate::renderReport(report);
  if (a.opts.count("listing"))
    report::writeFileAtomic(a.opts["listing"], gate::listingTsv(report));
  return report.ok() ? 0 : 1;
}

// The first corner of cells/corners.txt: what `notch plan` reads by default.
std::string firstCorner(const std::string &cellsDir) {
  std::string path = cellsDir + "/corners.txt";
  std::ifstream in(path);
  for (std::string line; std::getline(in, line);)
    if (!line.empty() && line[0] != '#')
      return line;
  throw std::runtime_error("CLI-13 " + path + ": no corner");
}

// The cell plan, as characterize() reads it from the shipped Liberty.
int cmdPlan(int argc, char **argv) {
  Args a = parse(argc, argv, 2, {"cell", "corner", "cells", "pdk-root", "pdk"});
  chr::Kit kit = chr::findKit(get(a, "pdk-root", env("PDK_ROOT")), get(a, "pdk", env("PDK")));
  std::string corner = get(a, "corner", firstCorner(get(a, "cells", "cells")));
  std::string file = kit.libertyFor(corner);
  auto shipped = liberty::readLibertyFile(file);
  std::string cell = kit.cellName(need(a, "cell"));
  const liberty::LibertyCell *c = shipped.cell(cell);
  if (!c)
    throw std::runtime_error("CLI-14 " + file + ": no cell " + cell);
  std::cout << plan::planText(plan::planCell(*c, file));
  return 0;
}

// The cells of a Liberty file whose plan the flop benches measure, one a
// line: the cells a proof times.
int cmdCells(int argc, char **argv) {
  if (argc != 3)
    throw std::runtime_error("CLI-15 usage: notch cells LIB");
  auto lib = liberty::readLibertyFile(argv[2]);
  for (auto &[name, cell] : lib.cells)
    if (plan::planCell(cell, argv[2]).flopBenches())
      std::cout << name << "\n";
  return 0;
}

// The Liberty arcs a file holds for a cell (gate/Admission.hh names), one a
// line: what the proofs time and what they say they could not.
int cmdArcs(int argc, char **argv) {
  if (argc != 4)
    throw std::runtime_error("CLI-11 usage: notch arcs LIB CELL");
  auto lib = liberty::readLibertyFile(argv[2]);
  const liberty::LibertyCell *c = lib.cell(argv[3]);
  if (!c)
    throw std::runtime_error("CLI-12 " + std::string(argv[2]) + ": no cell " + argv[3]);
  for (auto &arc : gate::libertyArcs(*c))
    std::cout << arc << "\n";
  return 0;
}

// The list by kind (CI prints it); `release` refuses while it holds a row.
int cmdGaps(int argc, char **argv) {
  if (argc != 4 || (std::string(argv[2]) != "show" && std::string(argv[2]) != "release"))
    throw std::runtime_error("CLI-10 usage: notch gaps show|release GAPS.tsv");
  auto rows = qa::readGaps(argv[3]);
  std::cout << qa::renderByKind(rows);
  if (std::string(argv[2]) == "release" && !rows.empty()) {
    std::cout << "release: refused: " << argv[3] << " holds " << rows.size()
              << " row(s); a release needs an empty list\n";
    return 1;
  }
  return 0;
}

// The specification's items against the run's proofs and the list.
int cmdItems(int argc, char **argv) {
  Args a = parse(argc, argv, 2, {"items", "gaps", "gates", "checks", "tests"});
  check::ProofLedger ledger;
  for (auto &listing : list(get(a, "gates", "")))
    ledger.addGateListing(listing);
  if (a.opts.count("checks"))
    ledger.addChecks(a.opts["checks"]);
  if (a.opts.count("tests"))
    ledger.addGtestXml(a.opts["tests"]);
  auto v = check::judgeItems(check::readItems(need(a, "items")),
                             qa::readGaps(need(a, "gaps")), ledger);
  std::cout << check::renderItems(v);
  for (auto &x : v)
    if (x.state == check::ItemState::failed)
      return 1;
  return 0;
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
  if (cmd == "help" || asksForHelp(argc, argv)) {
    std::cout << usage(cmd == "help" || cmd.rfind("-", 0) == 0 ? "" : cmd);
    return 0;
  }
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
    if (cmd == "plan")
      return cmdPlan(argc, argv);
    if (cmd == "cells")
      return cmdCells(argc, argv);
    if (cmd == "arcs")
      return cmdArcs(argc, argv);
    if (cmd == "gaps")
      return cmdGaps(argc, argv);
    if (cmd == "items")
      return cmdItems(argc, argv);
    std::cerr << usage("");
    return 2;
  } catch (const std::exception &e) {
    std::cerr << "notch: " << e.what() << "\n";
    return 2;
  }
}
