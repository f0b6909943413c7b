#include "gate/Admission.hh"

#include "gate/Source.hh"
#include "report/Text.hh"
#include "report/Tsv.hh"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace notch::gate {

namespace {

struct ArcName {
  std::string kind, pin, edge;
};

ArcName parseArc(const std::string &arc) {
  ArcName a;
  std::istringstream in(arc);
  std::getline(in, a.kind, ':');
  std::getline(in, a.pin, ':');
  std::getline(in, a.edge, ':');
  bool known = a.kind == "clock_to_q" || a.kind == "setup_hold" ||
               a.kind == "internal_power" || a.kind == "resolution";
  if (!known || a.pin.empty() || (a.kind == "resolution") == a.edge.empty())
    throw std::runtime_error("ADMIT-1 arc '" + arc +
                             "' is not clock_to_q:PIN, setup_hold:PIN, internal_power:PIN "
                             "or resolution:PIN:EDGE");
  return a;
}

bool startsWith(const std::string &s, const char *p) { return s.rfind(p, 0) == 0; }

// Does a timing group's type belong to the arc kind?
bool timingOf(const std::string &kind, const std::string &timingType) {
  if (kind == "clock_to_q")
    return timingType == "rising_edge" || timingType == "falling_edge";
  if (kind == "setup_hold")
    return startsWith(timingType, "setup_") || startsWith(timingType, "hold_");
  return false;
}

std::string simple(const liberty::LibertyGroup &g, const char *name) {
  const liberty::LibertyAttr *a = g.attr(name);
  return a && !a->values.empty() ? a->values[0].text : "";
}

std::string key(const Gate &g) {
  return g.cell + "\t" + g.corner + "\t" + g.kind + "\t" + g.arc;
}

} // namespace

std::string Miss::cause() const {
  std::string what = std::isfinite(measured) ? report::formatNumber(measured) : "nan";
  std::string limit = cls == qa::GateClass::figure
                          ? " is past twice its limit " + op + " " + report::formatNumber(bound)
                          : " misses " + op + " " + report::formatNumber(bound);
  return figure + " = " + what + limit;
}

double candidateFigure(const Gate &g, std::string *error) {
  try {
    return evaluate(g.candidate).value();
  } catch (const std::exception &e) {
    if (error)
      *error = e.what();
    return std::nan("");
  }
}

std::vector<ArcDecision> decideArcs(const std::vector<Gate> &gates,
                                    const std::function<bool(const Gate &)> &measured) {
  std::vector<ArcDecision> out;
  std::map<std::string, size_t> at;
  for (auto &g : gates) {
    if (g.arc.empty() || g.cls == qa::GateClass::check || !measured(g))
      continue;
    auto [it, fresh] = at.emplace(key(g), out.size());
    if (fresh)
      out.push_back({g.cell, g.corner, g.kind, g.arc, {}});
    std::string error;
    double v = candidateFigure(g, &error);
    if (qa::excludes(g.cls, g.op, g.bound, v)) {
      Miss m{g.id, g.figure, g.op, g.bound, v, g.cls};
      if (!error.empty())
        m.figure += " (not computed: " + error + ")";
      out[it->second].causes.push_back(m);
    }
  }
  return out;
}

bool isLibertyArc(const std::string &arc) { return parseArc(arc).kind != "resolution"; }

bool arcInCell(const liberty::LibertyCell &cell, const std::string &arc) {
  ArcName a = parseArc(arc);
  const liberty::LibertyPin *p = cell.pin(a.pin);
  if (!p)
    return false;
  if (a.kind == "internal_power")
    return !p->internal_power.empty();
  for (auto &t : p->timing)
    if (timingOf(a.kind, t.timing_type))
      return true;
  return false;
}

size_t removeArc(liberty::LibertyGroup &cell, const std::string &arc) {
  ArcName a = parseArc(arc);
  size_t removed = 0;
  for (auto &pin : cell.groups) {
    if (pin->type != "pin" || pin->name() != a.pin)
      continue;
    auto &kids = pin->groups;
    for (auto it = kids.begin(); it != kids.end();) {
      bool drop = a.kind == "internal_power" ? (*it)->type == "internal_power"
                                             : (*it)->type == "timing" &&
                                                   timingOf(a.kind, simple(**it, "timing_type"));
      if (drop) {
        it = kids.erase(it);
        ++removed;
      } else {
        ++it;
      }
    }
  }
  return removed;
}

std::set<std::string> libertyArcs(const liberty::LibertyCell &cell) {
  std::set<std::string> arcs;
  for (auto &p : cell.pins) {
    if (!p.internal_power.empty())
      arcs.insert("internal_power:" + p.name);
    for (auto &t : p.timing)
      for (const char *kind : {"clock_to_q", "setup_hold"})
        if (timingOf(kind, t.timing_type))
          arcs.insert(std::string(kind) + ":" + p.name);
  }
  return arcs;
}

std::string resolutionArc(const std::string &edge) { return "resolution:D:" + edge; }

bool resolutionAdmitted(const std::string &resolutionTable, const std::string &edge) {
  auto t = report::readTsv(resolutionTable);
  for (size_t i = 0; i < t.rows.size(); ++i)
    if (t.text(i, "d_edge") == edge)
      return t.text(i, "model") == "admitted";
  return false;
}

std::string excludedHeader() {
  return "cell\tcorner\tnetlist\tarc\tgate\tclass\tlimit\tmeasured\tcause";
}

std::string excludedRows(const std::vector<ArcDecision> &d) {
  std::ostringstream o;
  for (auto &a : d)
    for (auto &m : a.causes)
      o << a.cell << '\t' << a.corner << '\t' << a.kind << '\t' << a.arc << '\t' << m.gate
        << '\t' << qa::gateClassName(m.cls) << '\t' << m.op << ' '
        << report::formatNumber(m.bound) << '\t'
        << (std::isfinite(m.measured) ? report::formatNumber(m.measured, "%.10g") : "nan")
        << '\t' << m.cause() << '\n';
  return o.str();
}

std::vector<ExcludedRow> readExcluded(const std::string &path) {
  auto t = report::readTsv(path);
  std::vector<ExcludedRow> rows;
  for (size_t i = 0; i < t.rows.size(); ++i)
    rows.push_back({t.text(i, "arc"), t.text(i, "gate"), t.num(i, "measured")});
  return rows;
}

} // namespace notch::gate
