* RC step response: a deck with no kit models, for runner tests.
*== DUT
.param r=1k c=1p
R1 in out {r}
C1 out 0 {c}
*== stimuli
VIN in 0 PWL(0 0 1n 0 1.01n {{VDD}})
*@analysis tran [[TSTEP]] 20n
*== measure
meas tran t50 trig v(in) val='{{VDD}}/2' rise=1 targ v(out) val='{{VDD}}/2' rise=1
meas tran vend find v(out) at=19n
*@optional never
meas tran never trig v(in) val='{{VDD}}/2' rise=3 targ v(out) val='{{VDD}}/2' rise=1
