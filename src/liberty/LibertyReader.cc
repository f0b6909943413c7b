#include "liberty/LibertyReader.hh"

#include <cctype>
#include <cerrno>
#include <cstdlib>

namespace notch::liberty {

// Error ids raised by the semantic layer (syntax ids are below 10).
enum LibertyReaderErrorId {
  kLibErrNotLibrary = 10,   // top group is not `library`
  kLibErrMissing = 11,      // required header attribute absent
  kLibErrUnit = 12,         // unit text unknown or malformed
  kLibErrNumber = 13,       // attribute value is not a number
  kLibErrOpCond = 14,       // operating conditions absent or unknown
  kLibErrTableSize = 15,    // values count != product of index sizes
  kLibErrTemplate = 16,     // table names an unknown template
  kLibErrList = 17,         // malformed index_N / values list
  kLibErrAttrShape = 18,    // attribute has the wrong number of values
  kLibErrVariables = 19,    // indices and template variables disagree
  kLibErrOrder = 21,        // an index does not ascend
};

namespace {

struct Ctx {
  const std::string &file;
};

[[noreturn]] void fail(const Ctx &c, int id, int line, const std::string &m) {
  throw LibertyError(id, c.file, line, m);
}

const LibertyValue &onlyValue(const Ctx &c, const LibertyAttr &a) {
  if (a.values.empty())
    fail(c, kLibErrAttrShape, a.line, "attribute '" + a.name + "' has no value");
  return a.values.front();
}

double attrNumber(const Ctx &c, const LibertyAttr &a) {
  const LibertyValue &v = onlyValue(c, a);
  double d;
  try {
    d = v.number();
  } catch (const std::invalid_argument &) {
    fail(c, kLibErrNumber, a.line,
         "attribute '" + a.name + "' is not a number: '" + v.text + "'");
  }
  return d;
}

std::string attrText(const Ctx &c, const LibertyAttr &a) {
  return onlyValue(c, a).text;
}

std::string textOr(const Ctx &c, const LibertyGroup &g, const char *name,
                   const std::string &dflt = "") {
  const LibertyAttr *a = g.attr(name);
  return a ? attrText(c, *a) : dflt;
}

double numberOr(const Ctx &c, const LibertyGroup &g, const char *name,
                double dflt) {
  const LibertyAttr *a = g.attr(name);
  return a ? attrNumber(c, *a) : dflt;
}

const LibertyAttr &required(const Ctx &c, const LibertyGroup &g,
                            const char *name) {
  const LibertyAttr *a = g.attr(name);
  if (!a)
    fail(c, kLibErrMissing, g.line,
         std::string("required attribute '") + name + "' missing in " +
             g.type + " '" + g.name() + "'");
  return *a;
}

std::string lower(std::string s) {
  for (auto &ch : s)
    ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

struct UnitDef {
  const char *suffix;
  double scale;
};

// "1ns" -> 1e-9 using a table of accepted suffixes (case-insensitive).
double unitScale(const Ctx &c, int line, const std::string &attrName,
                 double mult, const std::string &suffixIn,
                 std::initializer_list<UnitDef> table) {
  std::string suffix = lower(suffixIn);
  for (const auto &u : table)
    if (suffix == u.suffix)
      return mult * u.scale;
  std::string known;
  for (const auto &u : table)
    known += std::string(known.empty() ? "" : ", ") + u.suffix;
  fail(c, kLibErrUnit, line,
       "unknown unit '" + suffixIn + "' in " + attrName + " (accepted: " +
           known + ")");
}

double parseUnitText(const Ctx &c, const LibertyAttr &a,
                     std::initializer_list<UnitDef> table) {
  const std::string text = attrText(c, a);
  const char *b = text.c_str();
  char *end = nullptr;
  double mult = std::strtod(b, &end);
  if (end == b || !(mult > 0))
    fail(c, kLibErrUnit, a.line,
         "malformed unit '" + text + "' in " + a.name);
  std::string suffix(end);
  while (!suffix.empty() && std::isspace(static_cast<unsigned char>(suffix[0])))
    suffix.erase(0, 1);
  return unitScale(c, a.line, a.name, mult, suffix, table);
}

// "0.01, 0.02 0.03" -> numbers (commas and/or blanks separate).
void parseList(const Ctx &c, int line, const std::string &what,
               const std::string &s, std::vector<double> &out) {
  const char *p = s.c_str();
  while (true) {
    while (*p == ' ' || *p == '\t' || *p == ',' || *p == '\n' || *p == '\r')
      p++;
    if (!*p)
      break;
    char *end = nullptr;
    errno = 0;
    double v = std::strtod(p, &end);
    if (end == p || errno == ERANGE ||
        !(*end == 0 || *end == ',' || *end == ' ' || *end == '\t' ||
          *end == '\n' || *end == '\r'))
      fail(c, kLibErrList, line,
           "malformed number list in " + what + ": '" + s + "'");
    out.push_back(v);
    p = end;
  }
}

std::vector<double> attrList(const Ctx &c, const LibertyAttr &a) {
  std::vector<double> out;
  for (const auto &v : a.values)
    parseList(c, a.line, a.name, v.text, out);
  return out;
}

// index_1 .. index_N present in a group, by position (0-based); empty
// vectors where an index is absent.
std::vector<std::vector<double>> groupIndices(const Ctx &c,
                                              const LibertyGroup &g,
                                              std::vector<bool> &present) {
  std::vector<std::vector<double>> idx;
  for (const auto &a : g.attrs) {
    if (a.name.rfind("index_", 0) != 0)
      continue;
    char *end = nullptr;
    long n = std::strtol(a.name.c_str() + 6, &end, 10);
    if (*end || n < 1 || n > 8)
      continue;
    if (idx.size() < size_t(n)) {
      idx.resize(n);
      present.resize(n, false);
    }
    idx[n - 1] = attrList(c, a);
    present[n - 1] = true;
  }
  return idx;
}

LibertyUnits readUnits(const Ctx &c, const LibertyGroup &lib) {
  LibertyUnits u;
  u.time = parseUnitText(c, required(c, lib, "time_unit"),
                         {{"fs", 1e-15}, {"ps", 1e-12}, {"ns", 1e-9},
                          {"us", 1e-6}, {"ms", 1e-3}, {"s", 1.0}});
  u.voltage = parseUnitText(c, required(c, lib, "voltage_unit"),
                            {{"mv", 1e-3}, {"v", 1.0}});
  // Liberty's defaults when absent: 1mA and 1kohm. Leakage has none; 0
  // means "not given".
  u.current = 1e-3;
  if (const LibertyAttr *a = lib.attr("current_unit"))
    u.current = parseUnitText(c, *a, {{"na", 1e-9}, {"ua", 1e-6},
                                      {"ma", 1e-3}, {"a", 1.0}});
  u.resistance = 1e3;
  if (const LibertyAttr *a = lib.attr("pulling_resistance_unit"))
    u.resistance = parseUnitText(c, *a, {{"ohm", 1.0}, {"kohm", 1e3}});
  if (const LibertyAttr *a = lib.attr("leakage_power_unit"))
    u.leakage = parseUnitText(c, *a, {{"pw", 1e-12}, {"nw", 1e-9},
                                      {"uw", 1e-6}, {"mw", 1e-3}, {"w", 1.0}});

  const LibertyAttr &cap = required(c, lib, "capacitive_load_unit");
  if (!cap.complex || cap.values.size() != 2)
    fail(c, kLibErrAttrShape, cap.line,
         "capacitive_load_unit needs (number, unit)");
  double mult;
  try {
    mult = cap.values[0].number();
  } catch (const std::invalid_argument &) {
    fail(c, kLibErrUnit, cap.line,
         "malformed capacitive_load_unit scale '" + cap.values[0].text + "'");
  }
  if (!(mult > 0))
    fail(c, kLibErrUnit, cap.line, "capacitive_load_unit scale must be > 0");
  u.capacitance = unitScale(c, cap.line, cap.name, mult, cap.values[1].text,
                            {{"ff", 1e-15}, {"pf", 1e-12}, {"nf", 1e-9}});
  return u;
}

LibertyThresholds readThresholds(const Ctx &c, const LibertyGroup &lib) {
  LibertyThresholds t;
  auto req = [&](const char *n) { return attrNumber(c, required(c, lib, n)); };
  t.input_rise = req("input_threshold_pct_rise");
  t.input_fall = req("input_threshold_pct_fall");
  t.output_rise = req("output_threshold_pct_rise");
  t.output_fall = req("output_threshold_pct_fall");
  t.slew_lower_rise = req("slew_lower_threshold_pct_rise");
  t.slew_upper_rise = req("slew_upper_threshold_pct_rise");
  t.slew_lower_fall = req("slew_lower_threshold_pct_fall");
  t.slew_upper_fall = req("slew_upper_threshold_pct_fall");
  t.slew_derate = numberOr(c, lib, "slew_derate_from_library", 1.0);
  return t;
}

// Binds the table's axes to its template's variables: one variable per
// index, in the template's order (a table's own index_N keeps variable_N).
void bindVariables(const Ctx &c, const LibertyGroup &g,
                   const TableTemplate *tmpl, LibertyTable &t) {
  if (!tmpl || tmpl->variables.empty())
    return;
  if (tmpl->variables.size() != t.indices.size())
    fail(c, kLibErrVariables, g.line,
         g.type + " has " + std::to_string(t.indices.size()) +
             " indices but template '" + tmpl->name + "' names " +
             std::to_string(tmpl->variables.size()) + " variables");
  t.variables = tmpl->variables;
}

LibertyTable readTable(const Ctx &c, const LibertyLibrary &lib,
                       const LibertyGroup &g) {
  LibertyTable t;
  t.template_name = g.name();
  t.file = c.file;
  t.line = g.line;
  std::vector<bool> present;
  auto own = groupIndices(c, g, present);
  const TableTemplate *tmpl = nullptr;
  auto it = lib.templates.find(t.template_name);
  if (it != lib.templates.end())
    tmpl = &it->second;
  else if (!t.template_name.empty() && t.template_name != "scalar")
    fail(c, kLibErrTemplate, g.line,
         g.type + " uses unknown template '" + t.template_name + "'");
  size_t dims = own.size();
  if (tmpl && tmpl->indices.size() > dims)
    dims = tmpl->indices.size();
  t.indices.resize(dims);
  for (size_t i = 0; i < dims; i++) {
    if (i < own.size() && present[i])
      t.indices[i] = own[i];
    else if (tmpl && i < tmpl->indices.size())
      t.indices[i] = tmpl->indices[i];
    else
      fail(c, kLibErrTemplate, g.line,
           g.type + " has no index_" + std::to_string(i + 1));
  }
  for (size_t i = 0; i < t.indices.size(); i++)
    for (size_t k = 1; k < t.indices[i].size(); k++)
      if (!(t.indices[i][k] > t.indices[i][k - 1]))
        fail(c, kLibErrOrder, g.line,
             g.type + " index_" + std::to_string(i + 1) + " does not ascend at breakpoint " +
                 std::to_string(k + 1) + " (the lightest load and the sharpest transition "
                 "are its first)");
  bindVariables(c, g, tmpl, t);
  const LibertyAttr *vals = g.attr("values");
  if (!vals)
    fail(c, kLibErrTableSize, g.line, g.type + " has no values");
  t.values = attrList(c, *vals);
  size_t expect = 1;
  for (const auto &ix : t.indices)
    expect *= ix.size();
  if (t.values.size() != expect) {
    std::string shape;
    for (const auto &ix : t.indices)
      shape += (shape.empty() ? "" : "x") + std::to_string(ix.size());
    fail(c, kLibErrTableSize, g.line,
         g.type + " has " + std::to_string(t.values.size()) +
             " values but its indices (" + (shape.empty() ? "scalar" : shape) +
             ") need " + std::to_string(expect));
  }
  return t;
}

// variable_1 .. in order; a name given twice would leave an axis unnamed.
std::vector<std::string> templateVariables(const Ctx &c,
                                           const LibertyGroup &g) {
  std::vector<std::string> vars;
  for (int i = 1;; i++) {
    const LibertyAttr *v = g.attr("variable_" + std::to_string(i));
    if (!v)
      return vars;
    std::string name = attrText(c, *v);
    for (const auto &seen : vars)
      if (seen == name)
        fail(c, kLibErrVariables, v->line,
             "template '" + g.name() + "' names variable '" + name +
                 "' twice");
    vars.push_back(name);
  }
}

// A lu_table_template or power_lut_template group: its variables and the
// indices a table falls back on.
TableTemplate readTemplate(const Ctx &c, const LibertyGroup &g) {
  TableTemplate t;
  t.name = g.name();
  t.kind = g.type;
  t.line = g.line;
  t.variables = templateVariables(c, g);
  std::vector<bool> present;
  t.indices = groupIndices(c, g, present);
  for (size_t i = 0; i < present.size(); i++)
    if (!present[i])
      fail(c, kLibErrTemplate, g.line,
           "template '" + t.name + "' lacks index_" + std::to_string(i + 1));
  return t;
}

// Every child group carrying `values` is a table.
void readTables(const Ctx &c, const LibertyLibrary &lib, const LibertyGroup &g,
                std::map<std::string, LibertyTable> &out) {
  for (const auto &child : g.groups)
    if (child->attr("values"))
      out[child->type] = readTable(c, lib, *child);
}

LibertyPin readPin(const Ctx &c, const LibertyLibrary &lib,
                   const LibertyGroup &g, const std::string &name) {
  LibertyPin p;
  p.name = name;
  p.line = g.line;
  p.direction = textOr(c, g, "direction");
  p.function = textOr(c, g, "function");
  p.clock = lower(textOr(c, g, "clock", "false")) == "true";
  p.capacitance = numberOr(c, g, "capacitance", 0);
  p.rise_capacitance = numberOr(c, g, "rise_capacitance", p.capacitance);
  p.fall_capacitance = numberOr(c, g, "fall_capacitance", p.capacitance);
  if (const LibertyAttr *a = g.attr("max_transition"))
    p.max_transition = attrNumber(c, *a);
  if (const LibertyAttr *a = g.attr("max_capacitance"))
    p.max_capacitance = attrNumber(c, *a);
  for (const LibertyGroup *tg : g.groupsOf("timing")) {
    TimingArc a;
    a.line = tg->line;
    a.related_pin = textOr(c, *tg, "related_pin");
    a.timing_type = textOr(c, *tg, "timing_type", "combinational");
    a.timing_sense = textOr(c, *tg, "timing_sense");
    a.when = textOr(c, *tg, "when");
    a.violation_delay_degrade_pct =
        numberOr(c, *tg, "violation_delay_degrade_pct", 0);
    readTables(c, lib, *tg, a.tables);
    p.timing.push_back(std::move(a));
  }
  for (const LibertyGroup *pg : g.groupsOf("internal_power")) {
    InternalPower ip;
    ip.line = pg->line;
    ip.related_pin = textOr(c, *pg, "related_pin");
    ip.when = textOr(c, *pg, "when");
    ip.related_pg_pin = textOr(c, *pg, "related_pg_pin");
    readTables(c, lib, *pg, ip.tables);
    p.internal_power.push_back(std::move(ip));
  }
  return p;
}

LibertyCell readCell(const Ctx &c, const LibertyLibrary &lib,
                     const LibertyGroup &g) {
  LibertyCell cell;
  cell.name = g.name();
  cell.line = g.line;
  cell.group = &g;
  cell.area = numberOr(c, g, "area", 0);
  cell.cell_leakage_power = numberOr(c, g, "cell_leakage_power", 0);
  for (const LibertyGroup *lg : g.groupsOf("leakage_power")) {
    LeakagePower lp;
    lp.line = lg->line;
    lp.value = attrNumber(c, required(c, *lg, "value"));
    lp.when = textOr(c, *lg, "when");
    lp.related_pg_pin = textOr(c, *lg, "related_pg_pin");
    cell.leakage_power.push_back(std::move(lp));
  }
  for (const auto &child : g.groups) {
    if (child->type == "pg_pin") {
      for (const auto &v : child->params)
        cell.pg_pins.push_back(v.text);
    } else if (child->type == "pin") {
      // pin (A, B) { ... } declares several pins alike.
      for (const auto &v : child->params)
        cell.pins.push_back(readPin(c, lib, *child, v.text));
    } else if (child->type == "bus" || child->type == "bundle") {
      for (const LibertyGroup *pg : child->groupsOf("pin"))
        for (const auto &v : pg->params)
          cell.pins.push_back(readPin(c, lib, *pg, v.text));
    }
  }
  return cell;
}

} // namespace

const LibertyPin *LibertyCell::pin(const std::string &n) const {
  for (const auto &p : pins)
    if (p.name == n)
      return &p;
  return nullptr;
}

const OperatingConditions &LibertyLibrary::defaultConditions() const {
  auto it = operating_conditions.find(default_operating_conditions);
  if (it == operating_conditions.end())
    throw LibertyError(kLibErrOpCond, file, root ? root->line : 0,
                       "no default operating conditions");
  return it->second;
}

const LibertyCell *LibertyLibrary::cell(const std::string &n) const {
  auto it = cells.find(n);
  return it == cells.end() ? nullptr : &it->second;
}

LibertyLibrary readLibertyFile(const std::string &path) {
  return readLiberty(parseLibertyFile(path), path);
}

LibertyLibrary readLiberty(std::unique_ptr<LibertyGroup> root,
                           const std::string &fileName) {
  LibertyLibrary lib;
  lib.file = fileName;
  Ctx c{lib.file};
  if (!root)
    fail(c, kLibErrNotLibrary, 0, "no library group");
  if (root->type != "library")
    fail(c, kLibErrNotLibrary, root->line,
         "top-level group is '" + root->type + "', expected 'library'");
  const LibertyGroup &g = *root;
  lib.name = g.name();
  lib.units = readUnits(c, g);
  lib.thresholds = readThresholds(c, g);

  lib.nom_process = numberOr(c, g, "nom_process", 0);
  lib.nom_voltage = numberOr(c, g, "nom_voltage", 0);
  lib.nom_temperature = numberOr(c, g, "nom_temperature", 0);

  for (const LibertyGroup *oc : g.groupsOf("operating_conditions")) {
    OperatingConditions o;
    o.name = oc->name();
    o.line = oc->line;
    o.process = attrNumber(c, required(c, *oc, "process"));
    o.voltage = attrNumber(c, required(c, *oc, "voltage"));
    o.temperature = attrNumber(c, required(c, *oc, "temperature"));
    lib.operating_conditions[o.name] = o;
  }
  if (lib.operating_conditions.empty())
    fail(c, kLibErrOpCond, g.line, "library has no operating_conditions group");
  if (const LibertyAttr *a = g.attr("default_operating_conditions")) {
    lib.default_operating_conditions = attrText(c, *a);
    if (!lib.operating_conditions.count(lib.default_operating_conditions))
      fail(c, kLibErrOpCond, a->line,
           "default_operating_conditions names unknown group '" +
               lib.default_operating_conditions + "'");
  } else if (lib.operating_conditions.size() == 1) {
    lib.default_operating_conditions = lib.operating_conditions.begin()->first;
  } else {
    fail(c, kLibErrOpCond, g.line,
         "several operating_conditions but no default_operating_conditions");
  }

  for (const auto &a : g.attrs) {
    if (a.name != "voltage_map")
      continue;
    if (a.values.size() != 2)
      fail(c, kLibErrAttrShape, a.line, "voltage_map needs (name, voltage)");
    double v;
    try {
      v = a.values[1].number();
    } catch (const std::invalid_argument &) {
      fail(c, kLibErrNumber, a.line,
           "voltage_map voltage is not a number: '" + a.values[1].text + "'");
    }
    lib.voltage_map[a.values[0].text] = v;
  }

  for (const auto &child : g.groups)
    if (child->type == "lu_table_template" ||
        child->type == "power_lut_template") {
      TableTemplate t = readTemplate(c, *child);
      lib.templates[t.name] = std::move(t);
    }

  for (const LibertyGroup *cg : g.groupsOf("cell"))
    lib.cells[cg->name()] = readCell(c, lib, *cg);

  lib.root = std::move(root);
  return lib;
}

} // namespace notch::liberty
