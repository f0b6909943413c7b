// The cell plan: what NOTCH characterizes of one cell, read from the
// shipped Liberty cell alone -- never from C++. Each pin gets its role from
// the cell's `ff`/`latch`/`statetable` group, its direction and function and
// the `pg_pin` groups' pg_type; each shipped `timing` and `internal_power`
// group becomes one planned arc, mapped to the bench that measures it or
// marked "not yet characterized" with the reason (listed by `notch plan`
// and in the findings, never silently dropped). Side inputs are held at a
// level that sensitizes the data path, derived from next_state, clear and
// preset.
#pragma once

#include "liberty/LibertyReader.hh"

#include <map>
#include <string>
#include <vector>

namespace notch::plan {

enum class Role {
  clock,    // the ff group's clocked_on pin
  data,     // the input next_state passes through with the side inputs held
  side,     // another input of next_state, held at its sensitizing level
  clear,    // the ff group's clear pin, held inactive
  preset,   // the ff group's preset pin, held inactive
  enable,   // a latch's enable, or a statetable cell's clock
  output,   // the output whose function is the stored state (IQ)
  other_output, // any other output (IQ_N, ...): loaded, not measured
  internal, // an internal pin (a statetable's internal_node)
  power, ground, nwell, pwell, // pg pins by pg_type
  input,    // an input no group names
};
const char *roleName(Role r);

struct PlannedPin {
  std::string name;
  Role role = Role::input;
  bool high = true; // clock/enable: active (closing) level high; clear/preset: active high
  int tie = -1;     // side, clear, preset: the level held (0 or 1); -1 none
  std::string function;
};

// The bench that measures an arc (src/char): clock-to-Q NLDM, the setup/hold
// searches, the hidden-power benches; none: not yet characterized.
enum class Bench { clock_to_q, setup_hold, hidden_power, none };
const char *benchName(Bench b);

struct PlannedArc {
  std::string pin, relatedPin;
  std::string group;       // "timing" or "internal_power"
  std::string timingType;  // timing: as shipped
  std::string timingSense; // timing: as shipped (may be empty)
  std::string when;        // as shipped (may be empty)
  std::vector<std::string> tables;
  Bench bench = Bench::none;
  std::string admission;   // the admission arc (gate/Admission.hh) it belongs to
  std::string reason;      // bench none: why not yet
  int line = 0;            // the shipped group's line
};

struct CellPlan {
  std::string cell, file;
  std::string kind; // "ff", "latch", "statetable" or "" (combinational)
  std::vector<PlannedPin> pins;
  std::vector<PlannedArc> arcs;

  const PlannedPin *role(Role r) const; // the first pin of a role, or nullptr
  const PlannedPin *pin(const std::string &name) const;
  // The pin of a role; throws PLAN-5 naming the cell when it has none.
  const std::string &named(Role r) const;
  // Does the cell have what the flop benches need: an ff clocked on one
  // edge, a data pin, a stored-state output?
  bool flopBenches() const;
  // The arcs a bench measures.
  std::vector<const PlannedArc *> arcsOf(Bench b) const;
};

// Throws PLAN-<n> naming the shipped file and the cell's line when a group
// it must read is malformed (two state groups, a clocked_on reading two pins,
// a next_state no holding of the side inputs makes pass its data).
CellPlan planCell(const liberty::LibertyCell &cell, const std::string &file);

// The shipped timing group a planned timing arc stands for; throws PLAN-7
// naming the file and line when the cell has no such group.
const liberty::TimingArc &timingOf(const liberty::LibertyCell &cell, const PlannedArc &a,
                                   const std::string &file);

// `notch plan`: the pins with their roles, then the arcs, one a line, each
// with its bench or "not yet characterized: <reason>", then a count.
std::string planText(const CellPlan &p);

} // namespace notch::plan
