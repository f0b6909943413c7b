// SPICE deck templates as files. A template is a netlist with named sections
// (`*== models`, `*== DUT`, `*== loads`, `*== stimuli`, `*== measure`),
// `{{NAME}}` placeholders for text filled once per job (model path, corner,
// DUT netlist, supply, temperature) and `.param NAME=...` lines for values
// swept per point. Measurements are `.meas` cards in the `*== measure`
// section: they stay in the netlist and ngspice evaluates them after every
// analysis, so a per-point value in one is a `.param` name in braces, never
// text. ngspice prints a `.meas` result at the precision
// NGSPICE_MEAS_PRECISION asks for only through a `param=` card, so the runner
// adds one echo card per measure (`NAME_full param='NAME'`, echoCards) and
// reads the value from it. `let` lines are control commands run after the
// analysis, for values a card cannot compute.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace notch::deck {

class DeckError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

struct DeckTemplate {
  std::string path;
  std::string raw;                   // the text as read (or filled)
  std::string netlist;               // everything outside `*== measure`
  std::vector<std::string> lets;     // control-language `let` lines
  std::vector<std::string> measureNames; // `.meas` cards and `*@value`s
  // The `.meas` cards as (name, analysis: tran, dc, ac), in order.
  std::vector<std::pair<std::string, std::string>> cards;
  // `let NAME = ...` lines compute values after the analysis; a name listed
  // with `*@value NAME` is printed and read back like a measure.
  std::vector<std::string> letNames;
  std::vector<std::string> printed; // `*@value` names, in order
  // Measures that may fail without failing the point (`*@optional NAME`):
  // a search reads their absence as an outcome, e.g. "Q did not switch".
  std::vector<std::string> optional;
  std::vector<std::string> required() const;
  std::vector<std::string> params;   // names of `.param` swept values
  std::string analysis;              // the `*@analysis` line, e.g. "tran 1p 4n"
};

// Reads and checks a template file. Errors name the file and line.
DeckTemplate loadTemplate(const std::string &path);

// Replaces every {{NAME}}; an unknown or unfilled placeholder is an error
// naming the template file and line.
DeckTemplate fillTemplate(const DeckTemplate &tmpl,
                          const std::map<std::string, std::string> &values);

// The suffix of a measure's full-precision echo card.
inline const std::string kFullSuffix = "_full";

// One `.meas <analysis> NAME_full param='NAME'` card per `.meas` card.
std::string echoCards(const DeckTemplate &t);

// Text for `.param` values in full double precision.
std::string paramValue(double v);

} // namespace notch::deck
