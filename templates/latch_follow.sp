* NOTCH deck: does the master latch follow D while it is open? The clock is
* held at the level that opens the master ({{CLK_OPEN}} V); D rises at td1 and
* falls at td2, with the sharpest shipped transition. M0 must swing from rail
* to rail with D (by its own sense: the kit's flops invert D on the way in),
* and M1 must stand opposite M0 at both levels of D. A row of
* cells/latch_nodes.tsv that passes the topology checks and not this is an
* error naming the row.

*== models
.lib "{{MODELS}}" {{CORNER}}
.include "{{DUT_NETLIST}}"
.option scale={{SCALE}}
.temp {{TEMP}}

*== DUT
XDUT {{PORTS}} {{SUBCKT}}
{{TIEOFFS}}

*== supplies
VVPWR vpwr 0 {{VDD}}
VVPB vpb 0 {{VDD}}
VVGND vgnd 0 0
VVNB vnb 0 0

*== loads
CLOAD q 0 {{QLOAD}}

*== stimuli
.param tr=10p td1=1n td2=3n tend=5n
VCLK clk 0 {{CLK_OPEN}}
VD d 0 PWL(0 0 td1 0 'td1+tr' {{VDD}} td2 {{VDD}} 'td2+tr' 0)

*@analysis tran 1p 5n 0 5p
*== measure
.meas tran m0lo find v(xdut.{{NODE_M0}}) at={td1}
.meas tran m1lo find v(xdut.{{NODE_M1}}) at={td1}
.meas tran m0hi find v(xdut.{{NODE_M0}}) at={td2}
.meas tran m1hi find v(xdut.{{NODE_M1}}) at={td2}
.meas tran m0end find v(xdut.{{NODE_M0}}) at={tend}
