* error_line: a required value computed from a vector the deck lacks; ngspice prints "Error: no such vector" and carries on, so the point must fail on that line.
*== DUT
.param r=1k c=1p vhalf='{{VDD}}/2'
R1 in out {r}
C1 out 0 {c}
*== stimuli
VIN in 0 PWL(0 0 1n 0 1.01n {{VDD}})
*@analysis tran [[TSTEP]] 20n
*== measure
.meas tran t50 trig v(in) val={vhalf} rise=1 targ v(out) val={vhalf} rise=1
let bad = v(nosuchnode) * 2
