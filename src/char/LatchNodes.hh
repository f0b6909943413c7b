// The master latch's two nodes of a cell (cells/latch_nodes.tsv: cell, m0,
// m1, tab-separated), checked against the netlist that is simulated each
// time the row is read. A pure function of the table and the subckt: no
// simulation.
//
// Reading the netlist. Device lines are `Xname drain gate source bulk model
// params` or the same with M; `+` lines continue the line before; `*` lines
// and every other element (the parasitic C lines of Magic's extraction, ...)
// are not devices. A device is a transistor when its model's name holds
// "pfet" (p-channel) or "nfet" (n-channel, the kit's special_nfet too).
// Drain and source are one channel, in either order (Magic writes them the
// other way round from the kit). Names compare as SPICE does, without case.
// The rails are the plan's primary power and ground pins. The clock nets are
// the plan's clock (or enable) ports and, repeatedly, the output of a static
// inverter (below) whose input is a clock net. A device is clocked when its
// gate is a clock net. (LatchPorts: the names, from the cell plan.)
//
// A row (m0, m1) is accepted only if, in this order:
//  LATCH-4  m0 and m1 are nets of the subckt: a port or a transistor's
//           terminal.
//  LATCH-5  M1 is the output of a static inverter whose input is M0: a
//           p-channel device with gate M0 and channel power-M1, and an
//           n-channel device with gate M0 and channel ground-M1.
//  LATCH-6  M0 is driven back from M1 both ways: a pull-up, a p-channel
//           device with gate M1 whose channel joins power to M0, directly or
//           through one clocked device in series (on either side of it), and
//           a pull-down, the same with an n-channel device and ground.
//  LATCH-7  M0 is the node the data pin enters through a clocked device: M0
//           is not in its cone, and a clocked device's channel joins M0 to a
//           net in it. The cone: the data port and, repeatedly, the non-rail channel
//           terminals of every device that is not clocked and whose gate or
//           a channel terminal is in the cone. (The slave latch is a
//           cross-coupled pair too: this is what tells the master from it.)
// What a row does not show without a simulation -- that M0 follows D while
// the master is transparent -- is not checked here.
#pragma once

#include "char/Kit.hh"
#include "plan/CellPlan.hh"

#include <string>
#include <vector>

namespace notch::chr {

struct LatchNodes {
  std::string m0, m1; // as the table writes them
  int line = 0;       // the row's line in the table
};

// The pins the check reads the netlist with.
struct LatchPorts {
  std::string power, ground, data;
  std::vector<std::string> clocks; // clock or enable pins
};
// The plan's: its primary power and ground, its data pin, its clock and
// enable pins.
LatchPorts latchPorts(const plan::CellPlan &p);

// The row of the subckt `dut` (its name is the table's cell) in `table`,
// checked as above against `dut`. Throws std::runtime_error: "LATCH-<n>
// <table> line <N>: ..." for a row that is malformed (LATCH-2), repeated
// for the cell (LATCH-3) or fails a check (LATCH-4 to 7, naming the subckt's
// file and line); "LATCH-1 cannot read <table>"; "LATCH-8 <table>: no row
// for <cell>".
LatchNodes readLatchNodes(const std::string &table, const Subckt &dut, const LatchPorts &ports);

} // namespace notch::chr
