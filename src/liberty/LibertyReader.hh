// Gives the generic tree its Liberty meaning: units, thresholds, operating
// conditions, templates and the tables of each cell. Every value that NOTCH
// uses for stimulus or measurement comes from here, never from a constant.
#pragma once

#include "liberty/LibertyTree.hh"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace notch::liberty {

// All scale factors are SI per library unit, e.g. time_unit "1ns" -> 1e-9.
struct LibertyUnits {
  double time = 0;        // s
  double voltage = 0;     // V
  double current = 0;     // A
  double capacitance = 0; // F   (capacitive_load_unit)
  double leakage = 0;     // W   (leakage_power_unit)
  double resistance = 0;  // ohm (pulling_resistance_unit)
  // internal_power tables hold energy in capacitance * voltage^2.
  double energy() const { return capacitance * voltage * voltage; }
};

// Percentages, as written (50 means 50 %).
struct LibertyThresholds {
  double input_rise = 0, input_fall = 0;
  double output_rise = 0, output_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 1.0; // slew_derate_from_library
};

struct OperatingConditions {
  std::string name;
  double process = 0, voltage = 0, temperature = 0;
  int line = 0;
};

struct TableTemplate {
  std::string name;
  std::string kind; // "lu_table_template" or "power_lut_template"
  std::vector<std::string> variables;           // variable_1.. in order
  std::vector<std::vector<double>> indices;     // index_1.. in order
  int line = 0;
};

// A lookup table as it stands in the file: indices (own or the template's)
// and values row-major, index_1 major: values[i1 * n2 + i2]. variables[k]
// names what indices[k] holds: the template's variable_<k+1>, kept when the
// table gives its own index_<k+1>. A scalar table, or one built without a
// template, has none. Read by name with liberty/TableLookup.hh (axis,
// lookup, transposedTo), never by position: a template may list its
// variables in either order.
struct LibertyTable {
  std::string template_name;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
  std::vector<double> values;
  std::string file; // the file it was read from; empty when built in code
  int line = 0;
  size_t rows() const { return indices.empty() ? 1 : indices[0].size(); }
  size_t cols() const { return indices.size() < 2 ? 1 : indices[1].size(); }
  double at(size_t i1, size_t i2 = 0) const { return values[i1 * cols() + i2]; }
};

struct TimingArc {
  std::string related_pin;
  std::string timing_type;  // "rising_edge", "setup_rising", ...
  std::string timing_sense; // may be empty
  std::string when;
  double violation_delay_degrade_pct = 0; // 0 when absent
  // keyed by table group name: cell_rise, cell_fall, rise_transition,
  // fall_transition, rise_constraint, fall_constraint
  std::map<std::string, LibertyTable> tables;
  int line = 0;
};

struct InternalPower {
  std::string related_pin; // empty on input pins' own power
  std::string when;
  std::string related_pg_pin;
  std::map<std::string, LibertyTable> tables; // rise_power, fall_power, power
  int line = 0;
};

struct LibertyPin {
  std::string name;
  std::string direction;
  std::string function;
  bool clock = false;
  double capacitance = 0, rise_capacitance = 0, fall_capacitance = 0;
  // Design-rule limits, library units; empty when the pin has none.
  std::optional<double> max_transition, max_capacitance;
  std::vector<TimingArc> timing;
  std::vector<InternalPower> internal_power;
  int line = 0;
};

// A cell's leakage_power group: the leakage (library leakage units) in the
// state `when` names (empty: any state), drawn from related_pg_pin (empty
// when the group names none: the cell's whole leakage).
struct LeakagePower {
  double value = 0;
  std::string when;
  std::string related_pg_pin;
  int line = 0;
};

struct LibertyCell {
  std::string name;
  double area = 0;
  double cell_leakage_power = 0;
  std::vector<LeakagePower> leakage_power; // in file order
  std::vector<LibertyPin> pins;
  std::vector<std::string> pg_pins;
  const LibertyGroup *group = nullptr; // the source group (ff, latch, ...)
  int line = 0;
  const LibertyPin *pin(const std::string &name) const;
};

struct LibertyLibrary {
  std::string name;
  std::string file;
  LibertyUnits units;
  LibertyThresholds thresholds;
  std::string default_operating_conditions;
  std::map<std::string, OperatingConditions> operating_conditions;
  double nom_process = 0, nom_voltage = 0, nom_temperature = 0;
  std::map<std::string, double> voltage_map;
  std::map<std::string, TableTemplate> templates; // both template kinds
  std::map<std::string, LibertyCell> cells;
  std::unique_ptr<LibertyGroup> root; // owns the tree the cells point into

  const OperatingConditions &defaultConditions() const; // throws if absent
  const LibertyCell *cell(const std::string &name) const;
};

// Reads a file completely. Throws LibertyError naming file and line when a
// required header attribute (units, thresholds, operating conditions) is
// missing or malformed, a table's size does not match its indices, or a
// table's indices do not match its template's variables (LIB-19, also for
// a template naming one variable twice).
LibertyLibrary readLibertyFile(const std::string &path);
LibertyLibrary readLiberty(std::unique_ptr<LibertyGroup> root,
                           const std::string &fileName);

} // namespace notch::liberty
