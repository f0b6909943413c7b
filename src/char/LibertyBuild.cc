#include "char/LibertyBuild.hh"

#include "liberty/LibertyWriter.hh"
#include "liberty/TableLookup.hh"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace notch::chr {

using liberty::LibertyGroup;
using liberty::LibertyTable;
using liberty::LibertyValue;

namespace {

const char *kHeaderAttrs[] = {
    "delay_model", "time_unit", "voltage_unit", "current_unit",
    "leakage_power_unit", "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_operating_conditions", "voltage_map", "default_max_transition"};

std::unique_ptr<LibertyGroup> clone(const LibertyGroup &g) {
  auto c = std::make_unique<LibertyGroup>();
  c->type = g.type;
  c->params = g.params;
  c->line = g.line;
  c->attrs = g.attrs;
  for (auto &k : g.groups)
    c->groups.push_back(clone(*k));
  return c;
}

void addClone(LibertyGroup &parent, const LibertyGroup &g) {
  parent.groups.push_back(clone(g));
}

LibertyValue q(const std::string &s) { return LibertyValue{s, true}; }

void addTable(LibertyGroup &parent, const std::string &name, const LibertyTable &measured,
              std::set<std::string> &templatesUsed, const liberty::LibertyLibrary &shipped) {
  // Written in the shipped template's order of variables (NOTCH holds
  // clock-to-Q and constraint tables transition-first whatever it is).
  auto tmpl = shipped.templates.find(measured.template_name);
  const LibertyTable t = measured.variables.empty() || tmpl == shipped.templates.end()
                             ? measured
                             : liberty::transposedToTemplate(measured, tmpl->second);
  for (double v : t.values)
    if (!std::isfinite(v))
      throw std::runtime_error("CHAR-11 table " + name + " has a point without a value");
  auto &g = parent.addGroup(name, {q(t.template_name)});
  templatesUsed.insert(t.template_name);
  for (size_t i = 0; i < t.indices.size(); ++i)
    g.addComplex("index_" + std::to_string(i + 1), {q(liberty::libList(t.indices[i]))});
  std::vector<LibertyValue> rows;
  if (t.indices.size() == 1) { // one-dimensional: a single row
    g.addComplex("values", {q(liberty::libList(t.values))});
    return;
  }
  size_t nc = t.cols();
  for (size_t r = 0; r < t.rows(); ++r)
    rows.push_back(q(liberty::libList(
        std::vector<double>(t.values.begin() + r * nc, t.values.begin() + (r + 1) * nc))));
  g.addComplex("values", rows);
}

// The shipped group that owns a header attribute.
const liberty::LibertyAttr *headerAttr(const LibertyGroup &root, const std::string &n) {
  return root.attr(n);
}

} // namespace

std::string libraryName(const std::string &library, const std::string &corner,
                        const std::string &kind) {
  return "notch_" + library + "__" + corner + "_" + kind;
}

std::unique_ptr<LibertyGroup> buildLibrary(const liberty::LibertyLibrary &shipped,
                                           const std::string &libName,
                                           const std::vector<const CellModel *> &cells) {
  const LibertyGroup &sroot = *shipped.root;
  auto lib = std::make_unique<LibertyGroup>();
  lib->type = "library";
  lib->params = {q(libName)};
  for (const char *n : kHeaderAttrs)
    for (auto &a : sroot.attrs)
      if (a.name == n)
        lib->attrs.push_back(a);
  for (auto *oc : sroot.groupsOf("operating_conditions"))
    addClone(*lib, *oc);

  std::set<std::string> used;
  std::vector<std::unique_ptr<LibertyGroup>> cellGroups;
  for (const CellModel *m : cells) {
    const liberty::LibertyCell *sc = shipped.cell(m->cell);
    if (!sc || !sc->group)
      throw std::runtime_error("CHAR-12 shipped library has no cell " + m->cell);
    auto cg = std::make_unique<LibertyGroup>();
    cg->type = "cell";
    cg->params = {q(m->cell)};
    if (auto a = sc->group->attr("area"))
      cg->attrs.push_back(*a);
    for (auto *g : sc->group->groupsOf("pg_pin"))
      addClone(*cg, *g);
    for (const char *seq : {"ff", "latch"})
      for (auto *g : sc->group->groupsOf(seq))
        addClone(*cg, *g);
    for (auto &sp : sc->pins) {
      auto &pg = cg->addGroup("pin", {q(sp.name)});
      pg.setSimple("direction", sp.direction);
      if (sp.clock)
        pg.setSimple("clock", "true", true);
      if (!sp.function.empty())
        pg.setSimple("function", sp.function, true);
      // The pin's supplies, as the shipped cell names them.
      const LibertyGroup *shippedPin = sc->group->find("pin", sp.name);
      for (const char *rel : {"related_power_pin", "related_ground_pin"})
        if (const liberty::LibertyAttr *a = shippedPin ? shippedPin->attr(rel) : nullptr)
          pg.attrs.push_back(*a);
      // Design-rule limits are the shipped cell's (checked by check/Header).
      if (sp.max_transition)
        pg.setSimple("max_transition", liberty::libNumber(*sp.max_transition));
      if (sp.max_capacitance)
        pg.setSimple("max_capacitance", liberty::libNumber(*sp.max_capacitance));
      auto cap = m->power.pinCaps.find(sp.name);
      if (cap != m->power.pinCaps.end()) {
        // The mean of rise and fall, as the kit writes it.
        pg.setSimple("capacitance",
                     liberty::libNumber((cap->second.rise + cap->second.fall) / 2));
        pg.setSimple("rise_capacitance", liberty::libNumber(cap->second.rise));
        pg.setSimple("fall_capacitance", liberty::libNumber(cap->second.fall));
      }
      for (auto &arc : m->power.arcs) {
        if (arc.pin != sp.name)
          continue;
        auto &ip = pg.addGroup("internal_power");
        ip.setSimple("when", arc.when, true);
        ip.setSimple("related_pg_pin", arc.related_pg_pin, true);
        for (auto &[name, t] : arc.tables)
          addTable(ip, name, t, used, shipped);
      }
      for (auto &ca : m->constraints.arcs) {
        if (sp.name != ca.pin || ca.tables.empty())
          continue;
        bool complete = true;
        for (auto &[name, t] : ca.tables)
          for (double v : t.values)
            complete = complete && std::isfinite(v);
        for (auto &[name, t] : ca.tables)
          complete = complete && t.values.size() == t.rows() * t.cols();
        if (!complete)
          continue; // errors are reported; a partial table is not written
        auto &tg = pg.addGroup("timing");
        tg.setSimple("related_pin", ca.related_pin, true);
        tg.setSimple("timing_type", ca.timing_type);
        for (auto &[name, t] : ca.tables)
          addTable(tg, name, t, used, shipped);
      }
      if (sp.name == m->nldm.pin && m->nldm.tables.size() == 4) {
        auto &tg = pg.addGroup("timing");
        tg.setSimple("related_pin", m->nldm.related_pin, true);
        tg.setSimple("timing_type", m->nldm.timing_type);
        if (!m->nldm.timing_sense.empty())
          tg.setSimple("timing_sense", m->nldm.timing_sense);
        for (auto &[name, t] : m->nldm.tables)
          addTable(tg, name, t, used, shipped);
      }
    }
    cellGroups.push_back(std::move(cg));
  }
  for (auto &t : used) {
    const LibertyGroup *tg = sroot.find("lu_table_template", t);
    if (!tg)
      tg = sroot.find("power_lut_template", t);
    if (!tg)
      throw std::runtime_error("CHAR-13 template " + t + " not in the shipped header");
    addClone(*lib, *tg);
  }
  for (auto &c : cellGroups)
    lib->groups.push_back(std::move(c));
  (void)headerAttr;
  return lib;
}

std::unique_ptr<LibertyGroup> mergeLibraries(const std::vector<std::string> &files,
                                             const std::string &libName) {
  if (files.empty())
    throw std::runtime_error("CHAR-14 nothing to merge");
  std::unique_ptr<LibertyGroup> out;
  std::string headerText;
  std::set<std::string> cells, templates;
  for (auto &f : files) {
    auto root = liberty::parseLibertyFile(f);
    auto hdr = std::make_unique<LibertyGroup>();
    hdr->type = root->type;
    hdr->attrs = root->attrs;
    for (auto &a : hdr->attrs)
      a.line = 0;
    for (auto *oc : root->groupsOf("operating_conditions"))
      addClone(*hdr, *oc);
    std::ostringstream h;
    liberty::writeLiberty(h, *hdr);
    if (!out) {
      out = std::move(hdr);
      out->params = {q(libName)};
      headerText = h.str();
    } else if (h.str() != headerText) {
      throw liberty::LibertyError(15, f, root->line,
                                  "header differs from " + files.front());
    }
    for (auto &g : root->groups) {
      if (g->type == "lu_table_template" || g->type == "power_lut_template") {
        if (templates.insert(g->name()).second)
          out->groups.push_back(clone(*g));
      } else if (g->type == "cell") {
        if (!cells.insert(g->name()).second)
          throw liberty::LibertyError(16, f, g->line, "cell " + g->name() + " twice");
        out->groups.push_back(clone(*g));
      }
    }
  }
  // Templates before cells, as readers expect definitions first.
  std::stable_partition(out->groups.begin(), out->groups.end(), [](auto &g) {
    return g->type != "cell";
  });
  return out;
}

} // namespace notch::chr
