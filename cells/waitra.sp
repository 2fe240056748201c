* ------------------------------------------------------------------------------------------------
* waitra.sp: top level of the Waitra filter
* ------------------------------------------------------------------------------------------------
.subckt waitra inp inn outp outn d0 d1 d2 d3 d4 track ibias vcm vdd vddd vss

* ---- bias: ib1..ib7 ota, ib8..ib10 cmfb, ib11 vbbuf, ib12..ib14 tune ----
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd vss bias

* ---- trim: dac, tracking loop and vb buffer ----
* track = 1 locks a master ota to the tune cell's resistor string; track = 0 takes vb from the
* dac's tap
xdac  d0 d1 d2 d3 d4 vdac vpref vdd vddd vss dac
xtune d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd vss tune
xbuf  vbin vb vb ib11 vdd vss vbbuf

* ---- filter ----
xlad  inp inn outp outn vb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10
+     cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 vdd vss ladder

* ---- wire loads, estimated ----
cwvdac vdac vss 50f
cwvbin vbin vss 50f
cwvcm  vcm  vss 200f
.ends waitra
