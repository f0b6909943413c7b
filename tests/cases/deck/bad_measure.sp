* A measure section line that is neither a .meas card nor a let: DECK-1 at line 8.
*== DUT
R1 in 0 1k
VIN in 0 1
*@analysis op
*== measure
.meas tran x find v(in) at=1n
print v(in)
