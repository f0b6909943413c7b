* NOTCH deck: internal energy of one input pin's edges with the other input
* held. The toggling pin rises at t1 (settling edge), falls at t1+ph, rises at
* t1+2ph (measured rise) and falls at t1+3ph (measured fall). Each phase's
* supply energy is integrated over the whole phase; the supply power of the
* settled state, averaged over the last quarter of that phase, times the
* phase length is the leakage that notch subtracts.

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
CLOAD q 0 {{QLOAD}}

*== stimuli
.param tin=10p t1=200p ph=2n
VTOG {{TOGGLE}} 0 PWL(0 0 t1 0 't1+tin' {{VDD}} 't1+ph' {{VDD}} 't1+ph+tin' 0
+ 't1+2*ph' 0 't1+2*ph+tin' {{VDD}} 't1+3*ph' {{VDD}} 't1+3*ph+tin' 0)
VHOLD {{HOLD}} 0 {{HOLD_LEVEL}}

*@analysis tran [[TSTEP]] [[TSTOP]] 0 [[MAXSTEP]]
*== measure
meas tran q_rise integ i(VTOG) from=[[T_R0]] to=[[T_R1]]
meas tran q_fall integ i(VTOG) from=[[T_F0]] to=[[T_F1]]
meas tran i_rise integ i(VVPWR) from=[[T_R0]] to=[[T_R1]]
meas tran i_fall integ i(VVPWR) from=[[T_F0]] to=[[T_F1]]
meas tran ileak_hi avg i(VVPWR) from=[[T_RQ]] to=[[T_R1]]
meas tran ileak_lo avg i(VVPWR) from=[[T_FQ]] to=[[T_F1]]
meas tran qend find v(q) at=[[T_F1]]
