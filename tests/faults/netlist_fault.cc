// notch_fault_netlist: writes a copy of a cell's netlist with the planted
// circuit fault (tests/faults/NetlistFault.hh), for CI to characterize with
// `notch char --netlist COPY`. Test code: not part of notch.
//   notch_fault_netlist double-length CELL NETLIST LATCH_TABLE OUT
// CELL is the full subckt name; LATCH_TABLE is cells/latch_nodes.tsv, which
// names the master node the forward inverter drives (its row checked against
// NETLIST before the copy is made: LatchNodes.hh).
#include "NetlistFault.hh"

#include "char/Metastability.hh"
#include "report/AtomicFile.hh"

#include <iostream>

int main(int argc, char **argv) {
  if (argc != 6 || std::string(argv[1]) != "double-length") {
    std::cerr << "usage: notch_fault_netlist double-length CELL NETLIST LATCH_TABLE OUT\n";
    return 2;
  }
  try {
    auto dut = notch::chr::readSubckt(argv[3], argv[2]);
    // The kit's flop pins: test code may name them.
    auto row = notch::chr::readLatchNodes(argv[4], dut, {"VPWR", "VGND", "D", {"CLK"}});
    std::string dev = notch::fault::doubleFeedbackLength(dut, row.m1);
    notch::report::writeFileAtomic(argv[5], dut.text);
    std::cout << "planted: " << argv[2] << " device " << dev
              << " (master feedback pfet) at twice its length -> " << argv[5] << "\n";
    return 0;
  } catch (const std::exception &e) {
    std::cerr << "notch_fault_netlist: " << e.what() << "\n";
    return 1;
  }
}
