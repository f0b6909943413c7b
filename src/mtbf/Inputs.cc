#include "mtbf/Inputs.hh"

#include "mtbf/Mtbf.hh"

#include "liberty/LibertyReader.hh"
#include "liberty/TableLookup.hh"
#include "report/Tsv.hh"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <stdexcept>

namespace notch::mtbf {

std::string cellStem(const std::string &outCells, const std::string &library,
                     const std::string &cell, const std::string &corner,
                     const std::string &kind) {
  return outCells + "/" + library + "__" + cell + "__" + corner + "__" + kind;
}

namespace {

// The one cell of a per-cell Liberty file.
const liberty::LibertyCell &onlyCell(const liberty::LibertyLibrary &lib) {
  if (lib.cells.size() != 1)
    throw std::runtime_error("MTBF-7 " + lib.file + ": a per-cell file holds one cell, not " +
                             std::to_string(lib.cells.size()));
  return lib.cells.begin()->second;
}

// A table read at a point given by variable name (library units), with
// only the variables the table has. An axis of one breakpoint (CI's
// first-point constraint grids) holds the table constant along it, as a
// timer reads it: the lookup is on the other axes alone.
double valueAt(liberty::LibertyTable t, const std::map<std::string, double> &point) {
  for (size_t a = t.indices.size(); a-- > 0;)
    if (t.indices[a].size() == 1 && t.indices.size() > 1) {
      t.indices.erase(t.indices.begin() + (long)a); // values keep their order: the axis has one
      t.variables.erase(t.variables.begin() + (long)a);
    }
  if (t.indices.size() == 1 && t.indices[0].size() == 1)
    return t.values.at(0);
  std::map<std::string, double> at;
  for (auto &v : t.variables) {
    auto f = point.find(v);
    if (f == point.end())
      throw std::runtime_error("MTBF-8 " + t.file + " line " + std::to_string(t.line) +
                               ": no value for the table's variable " + v);
    at[v] = f->second;
  }
  return liberty::lookup(t, at);
}

// The largest of the named tables of the arcs of a timing type (library
// units); NaN when the cell has none.
double worstOf(const liberty::LibertyCell &c, const std::vector<std::string> &types,
               const std::vector<std::string> &tables, const std::map<std::string, double> &at) {
  double worst = std::nan("");
  for (auto &p : c.pins)
    for (auto &arc : p.timing)
      if (std::find(types.begin(), types.end(), arc.timing_type) != types.end())
        for (auto &name : tables)
          if (auto t = arc.tables.find(name); t != arc.tables.end()) {
            double v = valueAt(t->second, at);
            worst = std::isnan(worst) ? v : std::max(worst, v);
          }
  return worst;
}

// The data pin: the input holding a setup arc in `arcs` (the candidate,
// which holds every arc measured); its largest capacitance (F) in `lib`.
double dataCapacitance(const liberty::LibertyLibrary &lib, const liberty::LibertyLibrary &arcs) {
  for (auto &p : onlyCell(arcs).pins)
    for (auto &arc : p.timing)
      if (arc.timing_type == "setup_rising" || arc.timing_type == "setup_falling") {
        const liberty::LibertyPin *d = onlyCell(lib).pin(p.name);
        double c = d ? std::max({d->capacitance, d->rise_capacitance, d->fall_capacitance}) : 0;
        return c > 0 ? c * lib.units.capacitance : std::nan("");
      }
  return std::nan("");
}

// A file's written library, and the candidate beside it for what it left out.
struct Written {
  liberty::LibertyLibrary lib, candidate;
  explicit Written(const std::string &stem)
      : lib(liberty::readLibertyFile(stem + ".lib")),
        candidate(liberty::readLibertyFile(
            (std::filesystem::path(stem).parent_path() / "candidate" /
             (std::filesystem::path(stem).filename().string() + ".lib"))
                .string())) {}
  // f(library) from the written file, else from the candidate; `what` joins
  // the list of the one it came from.
  template <class F>
  double read(F f, const std::string &what, std::vector<std::string> &written,
              std::vector<std::string> &fromCandidate) const {
    double v = f(lib);
    if (!std::isnan(v)) {
      written.push_back(what);
      return v;
    }
    v = f(candidate);
    if (std::isnan(v))
      throw std::runtime_error("MTBF-9 " + candidate.file + ": no " + what);
    fromCandidate.push_back(what);
    return v;
  }
};

std::string joined(const std::vector<std::string> &v) {
  std::string s;
  for (auto &x : v)
    s += (s.empty() ? "" : ", ") + x;
  return s;
}

std::vector<EdgeWindow> readWindows(const std::string &stem, std::string &noModel) {
  const std::string path = stem + ".resolution.tsv";
  if (!std::filesystem::exists(path)) {
    noModel = "no resolution table (" + path + "): the metastability step did not run";
    return {};
  }
  auto t = report::readTsv(path);
  // The report names the table by its file name: it reads the same from
  // any checkout.
  const std::string name = std::filesystem::path(path).filename().string();
  std::vector<EdgeWindow> edges;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    const std::string edge = t.text(i, "d_edge"), model = t.text(i, "model");
    if (model != "admitted") {
      noModel = "the D " + edge + " resolution model is " + model + " (" + name + " line " +
                std::to_string(t.lines[i]) + ")";
      return {};
    }
    edges.push_back(edgeWindow(edge, t.num(i, "tau_fit_ps") * 1e-12, t.num(i, "t0_ps") * 1e-12,
                               t.num(i, "t_ref_ps") * 1e-12,
                               t.num(i, "window_lo_s") * std::pow(10.0, -t.num(i, "deep_decades")),
                               t.num(i, "tau_kick_ps") * 1e-12,
                               t.num(i, "tau_latch_ps") * 1e-12));
  }
  if (edges.empty())
    noModel = name + " holds no D edge";
  return edges;
}

} // namespace

ChainFlop readChain(const std::string &firstStem, const std::string &secondStem,
                    const ChainPoint &at) {
  ChainFlop f;
  f.cell = std::filesystem::path(firstStem).filename().string();
  f.edges = readWindows(firstStem, f.noModel);
  Written first(firstStem), second(secondStem);
  std::vector<std::string> written, candidate;
  const double load = second.read([&](auto &l) { return dataCapacitance(l, second.candidate); },
                                  "the next flop's D capacitance", written, candidate);
  f.clockToQ = first.read(
      [&](const liberty::LibertyLibrary &l) {
        return worstOf(onlyCell(l), {"rising_edge", "falling_edge"}, {"cell_rise", "cell_fall"},
                       {{"input_net_transition", at.clockTransition / l.units.time},
                        {"total_output_net_capacitance", load / l.units.capacitance}}) *
               l.units.time;
      },
      "clock-to-Q", written, candidate);
  f.setup = second.read(
      [&](const liberty::LibertyLibrary &l) {
        return worstOf(onlyCell(l), {"setup_rising", "setup_falling"},
                       {"rise_constraint", "fall_constraint"},
                       {{"related_pin_transition", at.clockTransition / l.units.time},
                        {"constrained_pin_transition", at.dataTransition / l.units.time}}) *
               l.units.time;
      },
      "the next flop's setup", written, candidate);
  f.inputs = "written: " + (written.empty() ? std::string("none") : joined(written));
  if (!candidate.empty())
    f.inputs += "; from the candidate library (arcs left out of the written one, on GAPS.tsv): " +
                joined(candidate);
  return f;
}

std::vector<PairMtbf> rankPairs(const std::string &outCells, const std::string &library,
                                const std::vector<std::string> &cells,
                                const std::vector<std::string> &corners,
                                const std::string &kind, const Rate &rate, const ChainPoint &at) {
  std::vector<PairMtbf> pairs;
  for (auto &corner : corners)
    for (auto &a : cells)
      for (auto &b : cells) {
        PairMtbf p{corner, library + "__" + a, library + "__" + b, rate};
        auto chain = readChain(cellStem(outCells, library, a, corner, kind),
                               cellStem(outCells, library, b, corner, kind), at);
        p.noModel = chain.noModel;
        if (p.noModel.empty()) {
          p.t = resolutionTime(2, 1 / rate.fClock, chain.setup, chain.clockToQ);
          p.asym = worstEdge(chain.edges, p.t, rate.fClock, rate.fData, true);
        }
        pairs.push_back(p);
      }
  return pairs;
}

} // namespace notch::mtbf
