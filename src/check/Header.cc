#include "check/Header.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

namespace notch::check {

using liberty::LibertyAttr;
using liberty::LibertyGroup;

double SpecValue::tolerance() const { return std::max(kSpecRelTol * std::abs(number), floor); }

namespace {

// An attribute's entry: present, its first value's text and line; numeric
// when the text is a number (its value, until the caller sets the reader's).
SpecValue entry(const std::string &key, const LibertyAttr *a, const LibertyGroup &owner,
                const std::string &file, size_t valueIndex = 0) {
  SpecValue v;
  v.key = key;
  v.file = file;
  v.line = owner.line;
  if (!a || a->values.size() <= valueIndex)
    return v;
  v.present = true;
  v.line = a->line;
  v.text = v.spelled = a->values[valueIndex].text;
  v.numeric = a->values[valueIndex].isNumber();
  if (v.numeric)
    v.number = a->values[valueIndex].number();
  return v;
}

// A unit: its SI scale as the reader gave it, held relative only; `text`
// is the multiplier as spelled ("1" of "1ns", the first value of
// capacitive_load_unit).
SpecValue unitEntry(const std::string &key, const LibertyGroup &root, double si,
                    const std::string &file) {
  const LibertyAttr *a = root.attr(key);
  SpecValue v = entry(key, a, root, file);
  if (!v.present)
    return v;
  if (a->values.size() > 1) // capacitive_load_unit (1, "pf")
    v.spelled += ", " + a->values[1].text;
  const char *b = v.text.c_str();
  char *end = nullptr;
  double mult = std::strtod(b, &end);
  v.text = v.text.substr(0, size_t(end - b));
  v.numeric = true;
  v.number = si;
  v.floor = 0;
  v.perText = mult != 0 ? si / mult : 1;
  return v;
}

SpecValue numberEntry(const std::string &key, const LibertyGroup &owner, double readerValue,
                      const std::string &file) {
  SpecValue v = entry(key, owner.attr(key), owner, file);
  if (v.present && v.numeric)
    v.number = readerValue;
  return v;
}

// The group a pin was read from (pins of a bus or bundle included).
const LibertyGroup *pinGroup(const LibertyGroup *cell, const std::string &name) {
  if (!cell)
    return nullptr;
  std::vector<const LibertyGroup *> pins = cell->groupsOf("pin");
  for (const char *t : {"bus", "bundle"})
    for (auto *g : cell->groupsOf(t))
      for (auto *p : g->groupsOf("pin"))
        pins.push_back(p);
  for (auto *p : pins)
    for (auto &v : p->params)
      if (v.text == name)
        return p;
  return nullptr;
}

std::string at(const SpecValue *v, const std::string &file) {
  if (!v)
    return file + ": absent";
  return v->file + " line " + std::to_string(v->line) + (v->present ? "" : " (absent)");
}

bool differ(const SpecValue &w, const SpecValue &s) {
  if (w.present != s.present)
    return true;
  if (!w.present)
    return false;
  if (w.numeric != s.numeric)
    return true;
  if (!s.numeric)
    return w.text != s.text;
  return !(std::abs(w.number - s.number) <= s.tolerance()); // NaN differs
}

std::string shown(const SpecValue *v) { return v && v->present ? v->spelled : "(absent)"; }

} // namespace

std::vector<SpecValue> headerValues(const liberty::LibertyLibrary &lib) {
  const LibertyGroup &root = *lib.root;
  const std::string &f = lib.file;
  const auto &u = lib.units;
  const auto &t = lib.thresholds;
  std::vector<SpecValue> out;
  for (auto &[key, si] : std::vector<std::pair<const char *, double>>{
           {"time_unit", u.time},
           {"voltage_unit", u.voltage},
           {"current_unit", u.current},
           {"leakage_power_unit", u.leakage},
           {"pulling_resistance_unit", u.resistance},
           {"capacitive_load_unit", u.capacitance}})
    out.push_back(unitEntry(key, root, si, f));
  for (auto &[key, x] : std::vector<std::pair<const char *, double>>{
           {"input_threshold_pct_rise", t.input_rise},
           {"input_threshold_pct_fall", t.input_fall},
           {"output_threshold_pct_rise", t.output_rise},
           {"output_threshold_pct_fall", t.output_fall},
           {"slew_lower_threshold_pct_rise", t.slew_lower_rise},
           {"slew_upper_threshold_pct_rise", t.slew_upper_rise},
           {"slew_lower_threshold_pct_fall", t.slew_lower_fall},
           {"slew_upper_threshold_pct_fall", t.slew_upper_fall},
           {"slew_derate_from_library", t.slew_derate},
           {"nom_process", lib.nom_process},
           {"nom_voltage", lib.nom_voltage},
           {"nom_temperature", lib.nom_temperature}})
    out.push_back(numberEntry(key, root, x, f));
  for (const char *key : {"delay_model", "default_max_transition", "default_operating_conditions"})
    out.push_back(entry(key, root.attr(key), root, f));
  for (auto &[name, oc] : lib.operating_conditions) {
    const LibertyGroup *g = root.find("operating_conditions", name);
    for (auto &[key, x] : std::vector<std::pair<const char *, double>>{
             {"process", oc.process}, {"voltage", oc.voltage}, {"temperature", oc.temperature}}) {
      SpecValue v = numberEntry(key, *g, x, f);
      v.key = "operating_conditions(" + name + ")." + key;
      out.push_back(v);
    }
  }
  for (auto &a : root.attrs)
    if (a.name == "voltage_map" && a.values.size() == 2) {
      SpecValue v = entry("voltage_map(" + a.values[0].text + ")", &a, root, f, 1);
      v.number = lib.voltage_map.at(a.values[0].text);
      out.push_back(v);
    }
  return out;
}

std::vector<SpecValue> pinLimitValues(const liberty::LibertyLibrary &lib,
                                      const liberty::LibertyCell &cell) {
  std::vector<SpecValue> out;
  for (auto &p : cell.pins) {
    const LibertyGroup *g = pinGroup(cell.group, p.name);
    for (auto &[key, x] : std::vector<std::pair<const char *, std::optional<double>>>{
             {"max_transition", p.max_transition}, {"max_capacitance", p.max_capacitance}}) {
      // Absent ones too: their line is the pin's, where a mismatch points.
      SpecValue v = entry(key, g ? g->attr(key) : nullptr, g ? *g : *cell.group, lib.file);
      v.key = "cell(" + cell.name + ").pin(" + p.name + ")." + key;
      v.present = v.numeric = bool(x);
      v.number = x.value_or(0);
      if (x && v.text.empty())
        v.text = v.spelled = std::to_string(*x);
      out.push_back(v);
    }
  }
  return out;
}

std::vector<Mismatch> compareValues(const std::vector<SpecValue> &written,
                                    const std::vector<SpecValue> &shipped, const std::string &wf,
                                    const std::string &sf) {
  std::map<std::string, const SpecValue *> w, s;
  for (auto &v : written)
    w[v.key] = &v;
  for (auto &v : shipped)
    s[v.key] = &v;
  std::vector<Mismatch> out;
  auto add = [&](const std::string &key, const SpecValue *a, const SpecValue *b) {
    out.push_back({key, shown(a), shown(b), at(a, wf) + "; " + at(b, sf)});
  };
  for (auto &v : shipped) {
    auto it = w.find(v.key);
    const SpecValue *a = it == w.end() ? nullptr : it->second;
    if (a ? differ(*a, v) : v.present)
      add(v.key, a, &v);
  }
  for (auto &v : written)
    if (!s.count(v.key) && v.present)
      add(v.key, &v, nullptr);
  return out;
}

std::vector<Mismatch> compareLibraries(const liberty::LibertyLibrary &written,
                                       const liberty::LibertyLibrary &shipped,
                                       const std::string &cell) {
  std::vector<Mismatch> out =
      compareValues(headerValues(written), headerValues(shipped), written.file, shipped.file);
  auto cellMismatch = [&](const std::string &name, const char *w, const char *s) {
    out.push_back({"cell(" + name + ")", w, s,
                   written.file + (written.cell(name) ? "" : ": absent") + "; " + shipped.file +
                       (shipped.cell(name) ? "" : ": absent")});
  };
  std::vector<const liberty::LibertyCell *> cells;
  if (!cell.empty()) {
    if (const auto *c = written.cell(cell))
      cells.push_back(c);
    else
      cellMismatch(cell, "(absent)", shipped.cell(cell) ? "present" : "(absent)");
  } else {
    for (auto &[name, c] : written.cells)
      cells.push_back(&c);
  }
  for (const auto *wc : cells) {
    const auto *sc = shipped.cell(wc->name);
    if (!sc) {
      cellMismatch(wc->name, "present", "(absent)");
      continue;
    }
    auto m = compareValues(pinLimitValues(written, *wc), pinLimitValues(shipped, *sc),
                           written.file, shipped.file);
    out.insert(out.end(), m.begin(), m.end());
  }
  return out;
}

std::string mismatchTsv(const std::vector<Mismatch> &m) {
  std::ostringstream o;
  o << "attribute\twritten\tshipped\twhere\n";
  for (auto &x : m)
    o << x.attribute << '\t' << x.written << '\t' << x.shipped << '\t' << x.where << '\n';
  return o.str();
}

} // namespace notch::check
