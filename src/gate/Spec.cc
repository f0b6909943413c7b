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
  for (const char *c : {"id", "kind", "figure", "source", "op", "bound"})
    t.col(c);
  static const std::set<std::string> ops = {"<=", ">=", "<", ">"};
  std::vector<GateSpec> out;
  for (size_t i = 0; i < t.rows.size(); ++i) {
    GateSpec g;
    g.id = t.text(i, "id");
    g.kind = t.text(i, "kind");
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
    if (g.id.empty() || g.source.empty())
      throw std::runtime_error("GATE-3 " + at + ": id and source are required");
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
                               "} is not one of cell, full, corner, kind, stem, out, edge, "
                               "region");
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

} // namespace

std::vector<Gate> expand(const std::vector<GateSpec> &spec, const Sample &s) {
  std::vector<Gate> out;
  for (auto &g : spec) {
    std::string where = g.file + " line " + std::to_string(g.line);
    std::string all = g.id + g.figure + g.source;
    std::vector<std::string> edges = {""}, regions = {""};
    if (all.find("{edge}") != std::string::npos)
      edges = {"rise", "fall"};
    if (all.find("{region}") != std::string::npos)
      regions = {"deep", "inside", "shallow"};
    for (auto &cell : s.cells)
      for (auto &corner : s.corners)
        for (auto &kind : s.kinds) {
          if (g.kind != "*" && g.kind != kind)
            continue;
          for (auto &edge : edges)
            for (auto &region : regions) {
              std::string full = s.library + "__" + cell;
              std::map<std::string, std::string> v = {
                  {"cell", cell},     {"full", full}, {"corner", corner},
                  {"kind", kind},     {"out", s.out}, {"stem", full + "__" + corner + "__" + kind},
                  {"edge", edge},     {"region", region}};
              if (edge.empty())
                v.erase("edge");
              if (region.empty())
                v.erase("region");
              out.push_back({fill(g.id, v, where), fill(g.figure, v, where), g.op, g.bound,
                             words(fill(g.source, v, where)), where});
            }
        }
  }
  return out;
}

} // namespace notch::gate
