* model test case: the ota twice
.subckt ota inp inn outp outn vb cmc ib vdd vss
r1 inp outp 1k
.ends ota
.subckt ota inp inn outp outn vb cmc ib vdd vss
r2 inp outp 1k
.ends ota
