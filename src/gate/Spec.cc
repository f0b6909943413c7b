#include "gate/Spec.hh"

#include "report/Tsv.hh"

#include <cmath>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace notch::gate {

std::vector<GateSpec> readSpec(const std::string &path) {
  auto t = report::readTsv(path);
  for (const char *c : {"id", "kind", "arc", "class", "figure", "source", "op", "bound"})
    t.col(c);
  static const std::set<std::string> ops = {"<=", ">=", "<", ">"};
  std::vector<GateSpec> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    GateSpec g;
    g.id = t.text(i, "id");
    g.kind = t.text(i, "kind");
    g.arc = t.text(i, "arc");
    g.cls = t.text(i, "class");
    g.figure = t.text(i, "figure");
    g.source = t.text(i, "source");
    g.op = t.text(i, "op");
    g.file = path;
    g.line = t.lines[i];
    std::string at = path + " line " + std::to_string(g.line);
    if (!ops.count(g.op))
      throw std::runtime_error("GATE-1 " + at + ": operator '" + g.op + "' is not <=, >=, < or >");
    g.bound = t.num(i, "bound");
    if (!std::isfinite(g.bound))
      throw std::runtime_error("GATE-2 " + at + ": the bound must be a number");
    if (g.id.empty() || g.source.empty() || g.arc.empty())
      throw std::runtime_error("GATE-3 " + at + ": id, arc (or -) and source are required");
    try {
      qa::gateClass(g.cls);
    } catch (const std::exception &e) {
      throw std::runtime_error("GATE-12 " + at + ": " + e.what());
    }
    if (g.arc == "-" && g.cls != "check")
      throw std::runtime_error("GATE-13 " + at + ": an " + g.cls +
                               " gate keeps an arc out of the library, so it names one");
    if (g.arc == "-" && g.source.find("{lib}") != std::string::npos)
      throw std::runtime_error("GATE-14 " + at + ": {lib} is the file of the gate's arc, and "
                               "this gate names none");
    out.push_back(g);
  }
  return out;
}

namespace {

// {name} -> value; an unknown name is an error naming the spec line.
std::string fill(const std::string &text, const std::map<std::string, std::string> &v,
                 const std::string &where) {
  static const std::regex ph(R"(\{([a-z]+)\})");
  std::string out;
  size_t last = 0;
  for (std::sregex_iterator it(text.begin(), text.end(), ph), e; it != e; ++it) {
    auto f = v.find((*it)[1]);
    if (f == v.end())
      throw std::runtime_error("GATE-4 " + where + ": placeholder {" + std::string((*it)[1]) +
                               "} is not one of cell, full, corner, kind, stem, out, celldir, "
                               "grid, lib, edge, region");
    out += text.substr(last, it->position() - last) + f->second;
    last = it->position() + it->length();
  }
  return out + text.substr(last);
}

std::vector<std::string> words(const std::string &s) {
  std::istringstream in(s);
  std::vector<std::string> w;
  for (std::string x; in >> x;)
    w.push_back(x);
  return w;
}

bool mentions(const GateSpec &g, const char *ph) {
  return (g.id + g.figure + g.source + g.arc).find(ph) != std::string::npos;
}

} // namespace

std::string stemOf(const Sample &s, const std::string &cell, const std::string &corner,
                   const std::string &kind) {
  return s.library + "__" + cell + "__" + corner + "__" + kind;
}

std::string candidateLibrary(const Sample &s, const std::string &cell,
                             const std::string &corner, const std::string &kind) {
  return s.cellFolder() + "/candidate/" + stemOf(s, cell, corner, kind) + ".lib";
}

std::vector<Gate> expand(const std::vector<GateSpec> &spec, const Sample &s) {
  std::vector<Gate> out;
  for (auto &g : spec) {
    std::string where = g.file + " line " + std::to_string(g.line);
    std::vector<std::string> edges = {""}, regions = {""};
    if (mentions(g, "{edge}"))
      edges = {"rise", "fall"};
    if (mentions(g, "{region}"))
      regions = {"deep", "inside", "shallow"};
    for (auto &cell : s.cells)
      for (auto &corner : s.corners)
        for (auto &kind : s.kinds) {
          if (g.kind != "*" && g.kind != kind)
            continue;
          for (auto &edge : edges)
            for (auto &region : regions) {
              std::string full = s.library + "__" + cell;
              std::string stem = stemOf(s, cell, corner, kind);
              std::map<std::string, std::string> v = {
                  {"cell", cell}, {"full", full},     {"corner", corner}, {"kind", kind},
                  {"out", s.out}, {"stem", stem},     {"grid", s.grid},
                  {"celldir", s.cellFolder()},
                  {"edge", edge}, {"region", region}};
              if (edge.empty())
                v.erase("edge");
              if (region.empty())
                v.erase("region");
              Gate x;
              x.id = fill(g.id, v, where);
              x.figure = fill(g.figure, v, where);
              x.op = g.op;
              x.bound = g.bound;
              x.cls = qa::gateClass(g.cls);
              x.arc = g.arc == "-" ? "" : fill(g.arc, v, where);
              x.cell = full;
              x.corner = corner;
              x.kind = kind;
              x.writtenLib = s.cellFolder() + "/" + stem + ".lib";
              x.candidateLib = candidateLibrary(s, cell, corner, kind);
              x.resolution = s.cellFolder() + "/" + stem + ".resolution.tsv";
              x.excludedTable = s.cellFolder() + "/" + stem + ".excluded.tsv";
              v["lib"] = x.writtenLib;
              x.source = words(fill(g.source, v, where));
              v["lib"] = x.candidateLib;
              x.candidate = words(fill(g.source, v, where));
              x.where = where;
              out.push_back(x);
            }
        }
  }
  return out;
}

std::vector<std::string> idsUnderEveryGrid(const std::vector<GateSpec> &spec, Sample sample) {
  std::vector<std::string> ids;
  for (const char *grid : {"first", "full"}) {
    sample.grid = grid;
    for (auto &g : expand(spec, sample))
      ids.push_back(g.id);
  }
  return ids;
}

} // namespace notch::gate
