* model test case: the included cell
.subckt cmfb outp outn vcm cmc ib vdd vss
rcm cmc vss 1k
.ends cmfb
