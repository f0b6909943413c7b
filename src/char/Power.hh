// Hidden power benches: one input toggles while the other is held.
//  - CLK toggling with D held: internal_power on CLK, when "D" / "!D"
//  - D toggling with CLK held: internal_power on D, when "CLK" / "!CLK"
// Energy per edge with settled-state leakage subtracted, on the shipped
// power template's transition grid, written with related_pg_pin VPWR.
// The same runs give each pin's rise/fall input capacitance.
#pragma once

#include "char/Context.hh"
#include "liberty/LibertyReader.hh"

#include <map>
#include <string>
#include <vector>

namespace notch::chr {

struct PowerArc {
  std::string pin;  // toggling pin
  std::string when; // state of the held pin, Liberty syntax
  std::string related_pg_pin = "VPWR";
  // rise_power / fall_power, library energy units, over `index` transitions
  std::map<std::string, liberty::LibertyTable> tables;
  std::vector<double> leakageRise, leakageFall; // J, subtracted per point
};

struct PinCap {
  double rise = 0, fall = 0; // library capacitance units
};

struct PowerResult {
  std::vector<PowerArc> arcs;
  std::map<std::string, PinCap> pinCaps;
  std::vector<std::string> errors;
  spice::RunStats stats;
};

struct PowerOptions {
  // Planted fault: write energies as if pJ were fJ (x1000). Tests only.
  double energyScaleFault = 1.0;
};

PowerResult characterizeHiddenPower(const CellContext &ctx,
                                    const PowerOptions &opt = {});

} // namespace notch::chr
