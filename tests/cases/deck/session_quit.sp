* session_quit: a point whose analysis is `quit` ends its ngspice mid-point, as a crash would; that point fails, the next runs in a new session.
*== DUT
.param r=1k c=1p vhalf=0.9
R1 in out {r}
C1 out 0 {c}
*== stimuli
VIN in 0 PWL(0 0 1n 0 1.01n 1.8)
*@analysis [[ANALYSIS]]
*== measure
.meas tran t50 trig v(in) val={vhalf} rise=1 targ v(out) val={vhalf} rise=1
