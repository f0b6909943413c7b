* NOTCH deck: the settled leakage of one state of a flop (one leakage_power
* `when`). Every input starts at its priming level, the clock at its inactive
* level; the clock's active edge at tedge captures the state's value; at tset
* every input moves to its level in the state, which is then held for
* 2*thold. The supply currents are averaged over the last quarter of each
* hold, ending at tset+thold and tset+2*thold: the second shows whether the
* first had settled. Stacked nodes settle through leakage for milliseconds:
* dfxtp_1's VPWR current in !CLK&!D&!Q still steps by 5 % between 7 and 15 ms
* (the same with 20 us and 2 us maximum steps), so notch holds 100 ms. Each
* input's three levels (fractions of VDD) are .params, so every state of a
* cell shares this deck.
* Gear integration: the trapezoidal rule rings (a supply current of +-2 uA
* alternating in sign from step to step) once the steps grow to microseconds
* in a settled state. gmin is a per-point option: ngspice's default (1e-12 S
* across every junction) draws more than the cell leaks.

*== models
.lib "{{MODELS}}" {{CORNER}}
.include "{{DUT_NETLIST}}"
.option scale={{SCALE}}
.option reltol={{RELTOL}}
.option method=gear
.temp {{TEMP}}

*== DUT
XDUT {{PORTS}} {{SUBCKT}}
{{TIEOFFS}}

*== supplies
VVPWR vpwr 0 {{VDD}}
VVPB vpb 0 {{VDD}}
VVGND vgnd 0 0
VVNB vnb 0 0

*== stimuli
.param tin=10p tedge=200p tset=2.2n thold=1m
{{STIMULI}}
* The two holds' last quarters.
.param tq1='tset+0.75*thold' th1='tset+thold'
.param tq2='tset+1.75*thold' th2='tset+2*thold'

*@analysis tran [[TSTEP]] [[TSTOP]] 0 [[MAXSTEP]]
*== measure
.meas tran ipwr_1 avg i(VVPWR) from={tq1} to={th1}
.meas tran ipb_1 avg i(VVPB) from={tq1} to={th1}
.meas tran ipwr_2 avg i(VVPWR) from={tq2} to={th2}
.meas tran ipb_2 avg i(VVPB) from={tq2} to={th2}
{{MEASURES}}
