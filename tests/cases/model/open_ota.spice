* model test case: the ota without its .ends
.subckt ota inp inn outp outn vb cmc ib vdd vss
r1 inp outp 1k
