// A planted circuit fault, made by test code on a copy of a netlist (never by
// the product): the master latch's feedback inverter's p-channel device at
// twice its channel length. CI passes the copy to `notch char --netlist`,
// and the tau gates must catch the move on the cell's own resolution arcs.
#pragma once

#include "char/Kit.hh"

#include <string>

namespace notch::fault {

// Doubles the channel length of the p-channel device of the master latch's
// feedback inverter: the one device whose gate is `m1` (the master node the
// forward inverter drives), whose channel reaches VPWR and whose model is a
// pfet. (On dfxtp_1 this hvt pfet sets most of the loop's gain at the
// metastable point: twice its length moves tau by about half; the nfet's
// branch, behind a narrower clocked device, moves it by under 5 %.) Returns
// the device name; throws naming the netlist file and subckt line when there
// is not exactly one such device or its l= cannot be read.
std::string doubleFeedbackLength(chr::Subckt &dut, const std::string &m1);

} // namespace notch::fault
