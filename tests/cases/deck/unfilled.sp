* A placeholder nobody fills: DECK-7 names line 4.
*== DUT
R1 in 0 1k
VIN in 0 {{NOBODY}}
*@analysis op
