// Planted faults in the device under test, for CI to prove that a check
// catches a real change of the circuit by a value outside its tolerance
// (never by a simulator error). The fault is applied to the subckt text
// before it is staged, so the cache key (the staged file's content) differs.
#pragma once

#include "char/Kit.hh"
#include "char/LibertyBuild.hh"

#include <string>

namespace notch::chr {

// Doubles the channel length of the p-channel device of the master latch's
// feedback inverter: the one device whose gate is `m1` (the master node the
// forward inverter drives), whose channel reaches VPWR and whose model is a
// pfet. (On dfxtp_1 this hvt pfet sets most of the loop's gain at the
// metastable point: twice its length moves tau by about half; the nfet's
// branch, behind a narrower clocked device, moves it by under 5 %.) Returns the device name; throws naming the netlist file and subckt
// line when there is not exactly one such device or its l= cannot be read.
std::string doubleFeedbackLength(Subckt &dut, const std::string &m1);

// Planted faults in what is written, each to be caught by an independent
// check on its own arc (src/check):
//   cap-double      every measured pin capacitance written x2
//   setup-low       every setup_* constraint written 20 % low (x0.8)
//   when-swap:PIN   the `when` of PIN's two internal_power groups swapped
//   power-swap:PIN  PIN's rise_power and fall_power tables swapped
bool isWriteFault(const std::string &spec);
// Applies `spec` to the model; throws FAULT-3 when the model has nothing the
// fault could touch (a fault that changes nothing would prove nothing).
void plantWriteFault(CellModel &model, const std::string &spec);

} // namespace notch::chr
