// NOTCH path netlist, filled per cell by `notch char` ({{CELL}}): a two-stage
// synchronizer of the cell, timed by OpenSTA on the cell's candidate library
// (tcl/sta_path.tcl) and run in ngspice (templates/path_sync2.sp).
module sync2_gates (clk, async_in, sync_out);
  input clk;
  input async_in;
  output sync_out;
  wire s1;
  {{CELL}} ff1 (.CLK(clk), .D(async_in), .Q(s1));
  {{CELL}} ff2 (.CLK(clk), .D(s1), .Q(sync_out));
endmodule
