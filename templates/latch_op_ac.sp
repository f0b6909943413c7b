* NOTCH deck: the master latch held at its metastable operating point (vm0,
* vm1 from templates/latch_op_dc.sp), one node driven with AC 1 V at
* {{FAC}} Hz: the currents the forcing sources supply give one column of the
* 2x2 admittance G + jwC, for the third tau estimate RC/(A-1) (reported,
* never a pass mark). The clock is held at the master's closing level.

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

*@analysis ac lin 1 {{FAC}} {{FAC}}
*== measure
let y0r = real(-i(VF0))
let y0i = imag(-i(VF0))
let y1r = real(-i(VF1))
let y1i = imag(-i(VF1))
*@value y0r
*@value y0i
*@value y1r
*@value y1i
