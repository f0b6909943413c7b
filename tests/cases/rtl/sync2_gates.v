// NOTCH proof netlist (hand-written): two-stage synchronizer using only
// sky130_fd_sc_hd__dfxtp_1, so OpenSTA can check a NOTCH library alone.
module sync2_gates (clk, async_in, sync_out);
  input clk;
  input async_in;
  output sync_out;
  wire s1;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(async_in), .Q(s1));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(s1), .Q(sync_out));
endmodule
