#include "plan/CellPlan.hh"

#include "liberty/BoolExpr.hh"

#include <algorithm>
#include <set>
#include <sstream>
#include <stdexcept>

namespace notch::plan {

namespace {

using liberty::BoolExpr;
using liberty::LibertyGroup;

[[noreturn]] void fail(int id, const CellPlan &p, int line, const std::string &what) {
  throw std::runtime_error("PLAN-" + std::to_string(id) + " " + p.file + " line " +
                           std::to_string(line) + ": cell " + p.cell + ": " + what);
}

std::string simple(const LibertyGroup &g, const char *name) {
  const liberty::LibertyAttr *a = g.attr(name);
  return a && !a->values.empty() ? a->values[0].text : "";
}

PlannedPin *pinOf(CellPlan &p, const std::string &name) {
  for (auto &x : p.pins)
    if (x.name == name)
      return &x;
  return nullptr;
}

// A one-pin expression's pin and level (clocked_on, clear, preset, enable).
liberty::PinLevel levelOf(const CellPlan &p, const LibertyGroup &g, const char *attr) {
  try {
    return liberty::pinLevel(BoolExpr::parse(simple(g, attr)));
  } catch (const std::exception &e) {
    fail(2, p, g.line, std::string(attr) + " \"" + simple(g, attr) + "\": " + e.what());
  }
}

// The pg pins by their pg_type.
void pgRoles(CellPlan &p, const LibertyGroup &cell) {
  static const std::map<std::string, Role> types = {{"primary_power", Role::power},
                                                    {"primary_ground", Role::ground},
                                                    {"nwell", Role::nwell},
                                                    {"pwell", Role::pwell}};
  for (auto *g : cell.groupsOf("pg_pin")) {
    auto t = types.find(simple(*g, "pg_type"));
    if (t == types.end())
      fail(3, p, g->line, "pg_pin " + g->name() + " has pg_type '" + simple(*g, "pg_type") +
                              "', not primary_power, primary_ground, nwell or pwell");
    p.pins.push_back({g->name(), t->second, true, -1, ""});
  }
}

// Does next_state pass `data` through with the side inputs at `sides`, for
// every value of the stored state?
bool passes(const BoolExpr &next, const std::string &data, const std::map<std::string, bool> &sides,
            const std::set<std::string> &state) {
  std::vector<std::string> stateVars;
  for (auto &v : next.variables())
    if (state.count(v))
      stateVars.push_back(v);
  for (int s = 0; s < (1 << stateVars.size()); ++s)
    for (bool d : {false, true}) {
      std::map<std::string, bool> at = sides;
      at[data] = d;
      for (size_t k = 0; k < stateVars.size(); ++k)
        at[stateVars[k]] = (s >> k) & 1;
      if (next.eval(at) != d)
        return false;
    }
  return true;
}

// The ff group: clock, data (the first input of next_state that some
// holding of the others passes through), side inputs, clear and preset.
void ffRoles(CellPlan &p, const LibertyGroup &ff) {
  std::set<std::string> state;
  for (auto &v : ff.params)
    state.insert(v.text);
  auto clock = levelOf(p, ff, "clocked_on");
  if (auto *c = pinOf(p, clock.pin))
    *c = {c->name, Role::clock, clock.high, -1, c->function};
  for (auto [attr, role] : {std::pair<const char *, Role>{"clear", Role::clear},
                            {"preset", Role::preset}}) {
    if (!ff.attr(attr))
      continue;
    auto lv = levelOf(p, ff, attr);
    if (auto *c = pinOf(p, lv.pin))
      *c = {c->name, role, lv.high, lv.high ? 0 : 1, c->function};
  }
  BoolExpr next = BoolExpr::parse(simple(ff, "next_state"));
  std::vector<std::string> inputs;
  for (auto &v : next.variables())
    if (!state.count(v))
      inputs.push_back(v);
  for (auto &data : inputs) {
    std::vector<std::string> sides;
    for (auto &v : inputs)
      if (v != data)
        sides.push_back(v);
    for (int a = 0; a < (1 << sides.size()); ++a) {
      std::map<std::string, bool> at;
      for (size_t k = 0; k < sides.size(); ++k)
        at[sides[k]] = (a >> k) & 1;
      if (!passes(next, data, at, state))
        continue;
      pinOf(p, data)->role = Role::data;
      for (auto &[name, level] : at)
        *pinOf(p, name) = {name, Role::side, true, level ? 1 : 0, pinOf(p, name)->function};
      return;
    }
  }
  fail(4, p, ff.line, "next_state \"" + next.text() +
                          "\" passes none of its inputs whatever the others are held at");
}

void latchRoles(CellPlan &p, const LibertyGroup &latch) {
  auto en = levelOf(p, latch, "enable");
  if (auto *c = pinOf(p, en.pin))
    *c = {c->name, Role::enable, en.high, -1, c->function};
  auto din = levelOf(p, latch, "data_in");
  if (auto *c = pinOf(p, din.pin))
    c->role = Role::data;
}

// The state group's roles; the outputs by their function.
void stateRoles(CellPlan &p, const liberty::LibertyCell &cell) {
  std::vector<const LibertyGroup *> groups;
  for (const char *kind : {"ff", "latch", "statetable"})
    for (auto *g : cell.group->groupsOf(kind)) {
      groups.push_back(g);
      p.kind = kind;
    }
  if (groups.size() > 1)
    fail(1, p, groups[1]->line, "more than one ff, latch or statetable group");
  if (p.kind == "ff")
    ffRoles(p, *groups[0]);
  else if (p.kind == "latch")
    latchRoles(p, *groups[0]);
  std::string stored = groups.empty() || groups[0]->params.empty() ? ""
                                                                     : groups[0]->params[0].text;
  for (auto &pin : p.pins) {
    if (pin.role == Role::input && cell.pin(pin.name) && cell.pin(pin.name)->clock)
      pin.role = p.kind == "statetable" ? Role::enable : Role::input;
    if (pin.role != Role::input)
      continue;
    const liberty::LibertyPin *lp = cell.pin(pin.name);
    if (lp && lp->direction == "output")
      pin.role = !stored.empty() && pin.function == stored ? Role::output : Role::other_output;
    else if (lp && lp->direction == "internal")
      pin.role = Role::internal;
  }
}

std::string whyNot(const CellPlan &p, const PlannedPin &pin, const std::string &type) {
  if (!p.flopBenches())
    return "no bench yet for a " + (p.kind.empty() ? std::string("combinational") : p.kind) +
           " cell";
  if (type == "min_pulse_width")
    return "no pulse-width bench yet";
  if (type == "clear" || type == "preset" || type.rfind("recovery_", 0) == 0 ||
      type.rfind("removal_", 0) == 0 || type.rfind("non_seq_", 0) == 0 ||
      pin.role == Role::clear || pin.role == Role::preset)
    return "no asynchronous-control bench yet";
  if (pin.role == Role::other_output)
    return "the " + pin.function + " output is loaded, not measured, yet";
  if (pin.role == Role::side)
    return "no bench yet for a side input's " + type;
  return "no bench yet for " + type;
}

PlannedArc timingArc(const CellPlan &p, const PlannedPin &pin, const liberty::TimingArc &t) {
  PlannedArc a{pin.name, t.related_pin, "timing", t.timing_type, t.timing_sense, t.when,
               {},       Bench::none,   "",       "",            t.line};
  for (auto &[name, table] : t.tables)
    a.tables.push_back(name);
  const PlannedPin *clock = p.role(Role::clock);
  bool fromClock = clock && t.related_pin == clock->name && t.when.empty();
  std::string edge = clock && clock->high ? "rising" : "falling";
  if (p.flopBenches() && fromClock && pin.role == Role::output && t.timing_type == edge + "_edge") {
    a.bench = Bench::clock_to_q;
    a.admission = "clock_to_q:" + pin.name;
  } else if (p.flopBenches() && fromClock && pin.role == Role::data &&
             (t.timing_type == "setup_" + edge || t.timing_type == "hold_" + edge)) {
    a.bench = Bench::setup_hold;
    a.admission = "setup_hold:" + pin.name;
  } else {
    a.reason = whyNot(p, pin, t.timing_type);
  }
  return a;
}

PlannedArc powerArc(const CellPlan &p, const PlannedPin &pin, const liberty::InternalPower &ip) {
  PlannedArc a{pin.name, ip.related_pin, "internal_power", "", "", ip.when,
               {},       Bench::none,    "",               "", ip.line};
  for (auto &[name, table] : ip.tables)
    a.tables.push_back(name);
  if (p.flopBenches() && ip.related_pin.empty() &&
      (pin.role == Role::clock || pin.role == Role::data)) {
    a.bench = Bench::hidden_power;
    a.admission = "internal_power:" + pin.name;
  } else if (pin.role == Role::output || pin.role == Role::other_output) {
    a.reason = p.flopBenches() ? "no output internal_power bench yet"
                               : whyNot(p, pin, "internal_power");
  } else {
    a.reason = whyNot(p, pin, "internal_power");
  }
  return a;
}

} // namespace

const char *roleName(Role r) {
  switch (r) {
  case Role::clock: return "clock";
  case Role::data: return "data";
  case Role::side: return "side";
  case Role::clear: return "clear";
  case Role::preset: return "preset";
  case Role::enable: return "enable";
  case Role::output: return "output";
  case Role::other_output: return "other_output";
  case Role::internal: return "internal";
  case Role::power: return "power";
  case Role::ground: return "ground";
  case Role::nwell: return "nwell";
  case Role::pwell: return "pwell";
  case Role::input: return "input";
  }
  return "?";
}

const char *benchName(Bench b) {
  switch (b) {
  case Bench::clock_to_q: return "clock_to_q";
  case Bench::setup_hold: return "setup_hold";
  case Bench::hidden_power: return "hidden_power";
  case Bench::none: return "none";
  }
  return "?";
}

const PlannedPin *CellPlan::role(Role r) const {
  for (auto &p : pins)
    if (p.role == r)
      return &p;
  return nullptr;
}

const PlannedPin *CellPlan::pin(const std::string &name) const {
  for (auto &p : pins)
    if (p.name == name)
      return &p;
  return nullptr;
}

const std::string &CellPlan::named(Role r) const {
  const PlannedPin *p = role(r);
  if (!p)
    throw std::runtime_error("PLAN-5 " + file + ": cell " + cell + " has no " + roleName(r) +
                             " pin");
  return p->name;
}

bool CellPlan::flopBenches() const {
  return kind == "ff" && role(Role::clock) && role(Role::data) && role(Role::output);
}

std::vector<const PlannedArc *> CellPlan::arcsOf(Bench b) const {
  std::vector<const PlannedArc *> out;
  for (auto &a : arcs)
    if (a.bench == b)
      out.push_back(&a);
  return out;
}

CellPlan planCell(const liberty::LibertyCell &cell, const std::string &file) {
  CellPlan p;
  p.cell = cell.name;
  p.file = file;
  if (!cell.group)
    throw std::runtime_error("PLAN-6 " + file + ": cell " + cell.name + " has no group");
  for (auto &pin : cell.pins)
    p.pins.push_back({pin.name, Role::input, true, -1, pin.function});
  pgRoles(p, *cell.group);
  stateRoles(p, cell);
  for (auto &pin : cell.pins) {
    const PlannedPin &pp = *p.pin(pin.name);
    for (auto &t : pin.timing)
      p.arcs.push_back(timingArc(p, pp, t));
    for (auto &ip : pin.internal_power)
      p.arcs.push_back(powerArc(p, pp, ip));
  }
  return p;
}

const liberty::TimingArc &timingOf(const liberty::LibertyCell &cell, const PlannedArc &a,
                                   const std::string &file) {
  if (const liberty::LibertyPin *pin = cell.pin(a.pin))
    for (auto &t : pin->timing)
      if (t.line == a.line && t.timing_type == a.timingType)
        return t;
  throw std::runtime_error("PLAN-7 " + file + " line " + std::to_string(a.line) + ": cell " +
                           cell.name + " has no " + a.timingType + " group on " + a.pin);
}

std::string planText(const CellPlan &p) {
  std::ostringstream o;
  o << "cell\t" << p.cell << "\t" << (p.kind.empty() ? "combinational" : p.kind) << "\n";
  for (auto &pin : p.pins) {
    o << "pin\t" << pin.name << "\t" << roleName(pin.role);
    if (pin.role == Role::clock || pin.role == Role::enable)
      o << "\tactive " << (pin.high ? "high" : "low");
    if (pin.tie >= 0)
      o << "\theld " << pin.tie;
    if (!pin.function.empty())
      o << "\tfunction " << pin.function;
    o << "\n";
  }
  size_t covered = 0;
  for (auto &a : p.arcs) {
    covered += a.bench != Bench::none;
    o << "arc\t" << a.pin << "\t" << (a.relatedPin.empty() ? "-" : a.relatedPin) << "\t"
      << (a.group == "timing" ? a.timingType : a.group)
      << (a.timingSense.empty() ? "" : " " + a.timingSense)
      << (a.when.empty() ? "" : " when " + a.when) << "\t"
      << (a.bench == Bench::none ? "not yet characterized: " + a.reason
                                 : std::string(benchName(a.bench)) + " -> " + a.admission)
      << "\t" << p.file << " line " << a.line << "\n";
  }
  o << "arcs\t" << covered << " of " << p.arcs.size() << " characterized\n";
  return o.str();
}

} // namespace notch::plan
