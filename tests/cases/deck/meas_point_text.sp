* A .meas card with a per-point text value: DECK-10 at line 8 (a card is parsed once per netlist; per-point values are .param names).
*== DUT
R1 in 0 1k
VIN in 0 1
*@analysis tran 1p 2n
*== measure
.meas tran x find v(in) at=1n
.meas tran y find v(in) at=[[T_AT]]
