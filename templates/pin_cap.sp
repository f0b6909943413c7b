* NOTCH deck: an input pin's capacitance by a second method (check/PinCap.hh).
* An ideal source `src` ramps 0 -> VDD in tr at t1, back at t1+ph, up at
* t1+2ph (measured rise) and down at t1+3ph (measured fall). It drives the
* pin through the resistor r, and each reference capacitor c1..c7 through a
* resistor of the same value. Measured on each node: the first moment of
* its edge, the area between the node and the level it settles to over the
* whole phase (integ VDD-v for the rise, integ v for the fall). Through a
* linear resistor that area is r * (charge the node drew) + VDD*tr/2, the
* same for every node, so the capacitor whose area the pin's matches draws
* the pin's charge. The last quarter of each phase (rest_*) shows the pin
* settled. The other input stands at hold*VDD; outputs are not loaded (they
* do not switch in the measured phases; a 0.5 fF load on Q moved the
* figures by under 0.01 % on dfxtp_1).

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

*== stimuli
.param tr=10p t1=200p ph=4n r=10k hold=1
VSRC src 0 PWL(0 0 t1 0 't1+tr' {{VDD}} 't1+ph' {{VDD}} 't1+ph+tr' 0
+ 't1+2*ph' 0 't1+2*ph+tr' {{VDD}} 't1+3*ph' {{VDD}} 't1+3*ph+tr' 0)
RDRV src {{TOGGLE}} {r}
VHOLD {{HOLD}} 0 'hold*{{VDD}}'

*== loads
* The reference branches: linear capacitors behind the same resistor.
.param c1=0.25f c2=0.5f c3=1f c4=2f c5=4f c6=8f c7=16f
R1 src ref1 {r}
C1 ref1 0 {c1}
R2 src ref2 {r}
C2 ref2 0 {c2}
R3 src ref3 {r}
C3 ref3 0 {c3}
R4 src ref4 {r}
C4 ref4 0 {c4}
R5 src ref5 {r}
C5 ref5 0 {c5}
R6 src ref6 {r}
C6 ref6 0 {c6}
R7 src ref7 {r}
C7 ref7 0 {c7}
* Measured phases: the rise from tr0 to tr1, the fall from tf0 to tf1; their
* last quarters from trq and tfq.
.param tr0='t1+2*ph' tr1='t1+3*ph' trq='t1+2.75*ph'
.param tf0='t1+3*ph' tf1='t1+4*ph' tfq='t1+3.75*ph'

*@analysis tran [[TSTEP]] [[TSTOP]] 0 [[MAXSTEP]]
*== measure
.meas tran pin_rise integ par('{{VDD}}-v({{TOGGLE}})') from={tr0} to={tr1}
.meas tran pin_fall integ v({{TOGGLE}}) from={tf0} to={tf1}
.meas tran rest_rise integ par('{{VDD}}-v({{TOGGLE}})') from={trq} to={tr1}
.meas tran rest_fall integ v({{TOGGLE}}) from={tfq} to={tf1}
.meas tran ref1_rise integ par('{{VDD}}-v(ref1)') from={tr0} to={tr1}
.meas tran ref1_fall integ v(ref1) from={tf0} to={tf1}
.meas tran ref2_rise integ par('{{VDD}}-v(ref2)') from={tr0} to={tr1}
.meas tran ref2_fall integ v(ref2) from={tf0} to={tf1}
.meas tran ref3_rise integ par('{{VDD}}-v(ref3)') from={tr0} to={tr1}
.meas tran ref3_fall integ v(ref3) from={tf0} to={tf1}
.meas tran ref4_rise integ par('{{VDD}}-v(ref4)') from={tr0} to={tr1}
.meas tran ref4_fall integ v(ref4) from={tf0} to={tf1}
.meas tran ref5_rise integ par('{{VDD}}-v(ref5)') from={tr0} to={tr1}
.meas tran ref5_fall integ v(ref5) from={tf0} to={tf1}
.meas tran ref6_rise integ par('{{VDD}}-v(ref6)') from={tr0} to={tr1}
.meas tran ref6_fall integ v(ref6) from={tf0} to={tf1}
.meas tran ref7_rise integ par('{{VDD}}-v(ref7)') from={tr0} to={tr1}
.meas tran ref7_fall integ v(ref7) from={tf0} to={tf1}
