* NOTCH deck: the two-stage synchronizer OpenSTA times (templates/sync2.v),
* at transistor level: FF1's Q drives FF2's D pin and nothing
* else; FF2's Q drives the output load STA was given. CLK rises at t1, t1+P,
* t1+2P, t1+3P with the clock transition STA was given; D rises between the
* first two edges and falls between the next two, so FF1's Q (s1) rises at
* edge 2 and falls at edge 3, FF2's Q (q2) rises at edge 3 and falls at
* edge 4. Arrivals are from CLK's input threshold to the output threshold;
* transitions between the slew thresholds (notch divides by the derate).

*== models
.lib "{{MODELS}}" {{CORNER}}
.include "{{DUT_NETLIST}}"
.option scale={{SCALE}}
.option reltol={{RELTOL}}
.temp {{TEMP}}

*== DUT
XFF1 {{PORTS_FF1}} {{SUBCKT}}
XFF2 {{PORTS_FF2}} {{SUBCKT}}
{{TIEOFFS}}

*== supplies
VVPWR vpwr 0 {{VDD}}
VVPB vpb 0 {{VDD}}
VVGND vgnd 0 0
VVNB vnb 0 0

*== loads
CLOAD q2 0 {{QLOAD}}

*== stimuli
.param tclk={{TCLK}} td=10p t1=200p per={{PERIOD}}
VCLK clk 0 PULSE(0 {{VDD}} t1 tclk tclk 'per/2 - tclk' per)
VD d 0 PWL(0 0 't1 + per/2' 0 't1 + per/2 + td' {{VDD}}
+ 't1 + 3*per/2' {{VDD}} 't1 + 3*per/2 + td' 0)

*@analysis tran 1p {{TSTOP}} 0 {{MAXSTEP}}
*== measure
.meas tran d_rise trig v(clk) val={{VTH_CLK}} rise=2 targ v(s1) val={{VTH_QR}} rise=1 td={{TD_S1}}
.meas tran d_fall trig v(clk) val={{VTH_CLK}} rise=3 targ v(s1) val={{VTH_QF}} fall=1 td={{TD_S1}}
.meas tran q_rise trig v(clk) val={{VTH_CLK}} rise=3 targ v(q2) val={{VTH_QR}} rise=1 td={{TD_Q2}}
.meas tran q_fall trig v(clk) val={{VTH_CLK}} rise=4 targ v(q2) val={{VTH_QF}} fall=1 td={{TD_Q2}}
.meas tran d_rise_tr trig v(s1) val={{LO_R}} rise=1 td={{TD_S1}} targ v(s1) val={{HI_R}} rise=1 td={{TD_S1}}
.meas tran d_fall_tr trig v(s1) val={{HI_F}} fall=1 td={{TD_S1}} targ v(s1) val={{LO_F}} fall=1 td={{TD_S1}}
.meas tran q_rise_tr trig v(q2) val={{LO_R}} rise=1 td={{TD_Q2}} targ v(q2) val={{HI_R}} rise=1 td={{TD_Q2}}
.meas tran q_fall_tr trig v(q2) val={{HI_F}} fall=1 td={{TD_Q2}} targ v(q2) val={{LO_F}} fall=1 td={{TD_Q2}}
