* NOTCH deck: the master latch at its metastable operating point, for the
* third tau estimate RC/(A-1) (reported, never a pass mark). The clock is held
* at the level that closes the master ({{CLK_CLOSED}} V), as during a
* metastable capture. Node M0 is forced through RF0 and swept; where the
* current the forcing source must supply falls through zero away from the
* rails is the metastable point (vm0x, and M1 there: vm1x). The current the
* forcing source supplies, -i(VF0), falls through zero: i(VF0) rises through it.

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
.param rf0=1m rf1=1e15 ac0=0 ac1=0 vm0=0.8 vm1=0.8
VCLK clk 0 {{CLK_CLOSED}}
VD d 0 0
VF0 f0 0 DC {vm0} AC {ac0}
RF0 f0 xdut.{{NODE_M0}} {rf0}
VF1 f1 0 DC {vm1} AC {ac1}
RF1 f1 xdut.{{NODE_M1}} {rf1}

*@analysis dc vf0 0 {{VDD}} 1m
*== measure
.meas dc vm0x when i(VF0)=0 rise=1
.meas dc vm1x find v(xdut.{{NODE_M1}}) when i(VF0)=0 rise=1
