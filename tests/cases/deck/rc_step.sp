* RC step response: a deck with no kit models, for runner tests.
*== DUT
.param r=1k c=1p tedge=1n vhalf='{{VDD}}/2' tend=19n
R1 in out {r}
C1 out 0 {c}
*== stimuli
VIN in 0 PWL(0 0 tedge 0 'tedge+10p' {{VDD}})
*@analysis tran [[TSTEP]] 20n
*== measure
.meas tran t50 trig v(in) val={vhalf} rise=1 targ v(out) val={vhalf} rise=1
.meas tran vend find v(out) at={tend}
*@optional never
.meas tran never trig v(in) val={vhalf} rise=3 targ v(out) val={vhalf} rise=1
