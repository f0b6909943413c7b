* NOTCH deck: one capture of a rising-edge flop.
* CLK rises twice. The first edge primes Q with D at dprime; D then moves to
* dpre while CLK is high, and to dpost in a ramp whose input-threshold point
* stands `toff` after the second CLK edge's (levels are fractions of VDD). Clock-to-Q NLDM (toff far
* negative), setup/hold searches and the metastability sweep all use it.
* Times are absolute seconds computed by notch; slews are full-rail ramps.
* Placeholders in double braces are filled once per job, those in double
* brackets once per point (analysis and measure lines only).

*== models
.lib "{{MODELS}}" {{CORNER}}
.include "{{DUT_NETLIST}}"
.option scale={{SCALE}}
.option reltol={{RELTOL}}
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
.param cl=1f
CLOAD q 0 {cl}

*== stimuli
.param tclk=10p td=10p t1=200p ph=2n toff=-1n tpre=1n
* D levels (fractions of VDD) and the input-threshold fraction of D's late edge
.param dprime=0 dpre=1 dpost=1 fd=0.5
* second CLK edge starts at t2; its input-threshold point at t2 + FCLK*tclk
.param t2='t1 + 2*tclk + 2*ph'
.param tdpost='t2 + {{FCLK}}*tclk + toff - fd*td'
VCLK clk 0 PWL(0 0 t1 0 't1+tclk' {{VDD}} 't1+tclk+ph' {{VDD}}
+ 't1+2*tclk+ph' 0 t2 0 't2+tclk' {{VDD}})
VD d 0 PWL(0 'dprime*{{VDD}}' tpre 'dprime*{{VDD}}' 'tpre+td' 'dpre*{{VDD}}'
+ tdpost 'dpre*{{VDD}}' 'tdpost+td' 'dpost*{{VDD}}')

*@analysis tran [[TSTEP]] [[TSTOP]] 0 [[MAXSTEP]]
*== measure
meas tran qend find v(q) at=[[T_END]]
*@optional tcq
meas tran tcq trig v(clk) val={{VTH_CLK}} rise=2 targ v(q) val=[[VTH_Q]] [[Q_EDGE]]=1 td=[[TD_MEAS]]
*@optional tq
meas tran tq trig v(q) val=[[VQ_FROM]] [[Q_EDGE]]=1 td=[[TD_MEAS]] targ v(q) val=[[VQ_TO]] [[Q_EDGE]]=1 td=[[TD_MEAS]]
