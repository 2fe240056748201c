* model test case: leaf cells, one by include
* ota
.subckt ota inp inn outp outn vb cmc ib vdd vss
rkeep inp outp 1k
.ends ota
.include cmfb.spice

* dac
.subckt dac d0 d1 d2 d3 d4 vdac vdd vddd vss
rdac vdac vss 1k
.ends dac
