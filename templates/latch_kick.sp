* NOTCH deck: the fourth tau estimate. The master latch is held at its DC
* metastable point (the clock at its closing level: the master closed, its
* loop active, as during a metastable capture) and kicked by a small charge.
* Two copies of the DUT share supplies and inputs: a current pulse puts +kq
* into copy A's M0 and -kq into copy B's. The transient starts from the
* operating point ngspice solves from the .nodeset at the balance voltages
* (the latch_op dc job's vm0x/vm1x). kd is |(M0-M1) of A - (M0-M1) of B|, the
* latch-node method's difference: an error of the equilibrium is common to
* both copies and cancels. The measures are the last times kd crosses each
* level; tau = dt / d ln(kd) on the straight segment (fit::tauFromKick).

*== models
.lib "{{MODELS}}" {{CORNER}}
.include "{{DUT_NETLIST}}"
.option scale={{SCALE}}
.temp {{TEMP}}
* ngspice's defaults (reltol 1e-3, vntol 1 uV) floor a node near 0.8 V at
* about 0.8 mV, above the kick's first levels. Tighter: reltol 1e-9 makes
* the faulted latch's operating point fail Newton (gmin stepping then lands
* on a rail), abstol 1e-14 gives up at the first time point; these keep a
* factor 100 and 10 from those.
.option reltol=1e-7 vntol=1e-12 abstol=1e-13 chgtol=1e-22

*== DUT
XA {{PORTS_A}} {{SUBCKT}}
XB {{PORTS_B}} {{SUBCKT}}
{{TIEOFFS}}
.nodeset v(xa.{{NODE_M0}})={{VM0}} v(xa.{{NODE_M1}})={{VM1}}
.nodeset v(xb.{{NODE_M0}})={{VM0}} v(xb.{{NODE_M1}})={{VM1}}

*== supplies
VVPWR vpwr 0 {{VDD}}
VVPB vpb 0 {{VDD}}
VVGND vgnd 0 0
VVNB vnb 0 0

*== loads
{{LOADS}}

*== stimuli
* inputs held: the clock at its closing level, the others low
{{HOLDS}}
* the kick: kq coulomb over kw seconds from kt (trapezoid, edges kw/10)
.param kq=1e-21 kt=20p kw=2p
IKA 0 xa.{{NODE_M0}} PULSE(0 {kq/kw} {kt} {kw/10} {kw/10} {0.9*kw} 1)
IKB xb.{{NODE_M0}} 0 PULSE(0 {kq/kw} {kt} {kw/10} {kw/10} {0.9*kw} 1)
BKD kd 0 V=abs(v(xa.{{NODE_M0}})-v(xa.{{NODE_M1}})-v(xb.{{NODE_M0}})+v(xb.{{NODE_M1}}))

*@analysis tran [[TSTEP]] [[TSTOP]] 0 [[MAXSTEP]]
*== measure
* where the transient starts: both master nodes and the output of copy A
.meas tran kvm0 find v(xa.{{NODE_M0}}) at=0
.meas tran kvm1 find v(xa.{{NODE_M1}}) at=0
.meas tran kvout find v({{OUT_A}}) at=0
{{MEASURES}}
