* ------------------------------------------------------------------------------------------------
* waitra.sp: top level of the Waitra filter
* ------------------------------------------------------------------------------------------------
.subckt waitra inp inn outp outn d0 d1 d2 d3 d4 ibias vcm vdd vddd vss

* ---- bias: ib1..ib7 ota, ib8..ib10 cmfb, ib11 vbbuf ----
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcm vdd vss bias

* ---- trim: dac and vb buffer ----
xdac  d0 d1 d2 d3 d4 vdac vdd vddd vss dac
xbuf  vdac vb vb ib11 vdd vss vbbuf

* ---- filter ----
xlad  inp inn outp outn vb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10
+     cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 vdd vss ladder

* ---- wire loads, estimated ----
cwvdac vdac vss 50f
cwvcm  vcm  vss 200f
.ends waitra
