* NOTCH deck: internal energy of one input pin's edges with the other input
* held. The toggling pin rises at t1 (settling edge), falls at t1+ph, rises at
* t1+2ph (measured rise) and falls at t1+3ph (measured fall). Each phase's
* supply energy is integrated over the whole phase; the supply power of the
* settled state, averaged over the last quarter of that phase, times the
* phase length is the leakage that notch subtracts. The held pin stands at
* hold*VDD (hold is 0 or 1), so both held states share one deck.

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
.param hold=1
VHOLD {{HOLD}} 0 'hold*{{VDD}}'
* Measured phases: the rise from tr0 to tr1 (its settled quarter from trq),
* the fall from tf0 to tf1 (from tfq).
.param tr0='t1+2*ph' tr1='t1+3*ph' trq='t1+2.75*ph'
.param tf0='t1+3*ph' tf1='t1+4*ph' tfq='t1+3.75*ph'

*@analysis tran [[TSTEP]] [[TSTOP]] 0 [[MAXSTEP]]
*== measure
.meas tran q_rise integ i(VTOG) from={tr0} to={tr1}
.meas tran q_fall integ i(VTOG) from={tf0} to={tf1}
.meas tran i_rise integ i(VVPWR) from={tr0} to={tr1}
.meas tran i_fall integ i(VVPWR) from={tf0} to={tf1}
.meas tran ileak_hi avg i(VVPWR) from={trq} to={tr1}
.meas tran ileak_lo avg i(VVPWR) from={tfq} to={tf1}
.meas tran qrise find v(q) at={tr1}
.meas tran qend find v(q) at={tf1}
