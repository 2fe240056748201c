* ------------------------------------------------------------------------------------------------
* ladder.sp: leapfrog gm-C ladder, seven ota and three cmfb
* ------------------------------------------------------------------------------------------------
* node 1 is n1p/n1n (C1), node 2 is n2p/n2n (L2), node 3 is outp/outn (C3); the cmfb of node k
* drives cmok and the ota on that node read cmik, tied together in the top level
.subckt ladder inp inn outp outn vb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10
+ cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd vss

* ---- transconductors (every cell identical, signs by wiring) ----
xgin  inp  inn  n1p  n1n  vb cmi1 ib1 vdd vss ota
xgr1  n1p  n1n  n1n  n1p  vb cmi1 ib2 vdd vss ota
xg12  n2p  n2n  n1n  n1p  vb cmi1 ib3 vdd vss ota
xg21  n1p  n1n  n2p  n2n  vb cmi2 ib4 vdd vss ota
xg23  outp outn n2n  n2p  vb cmi2 ib5 vdd vss ota
xg32  n2p  n2n  outp outn vb cmi3 ib6 vdd vss ota
xgr2  outp outn outn outp vb cmi3 ib7 vdd vss ota

* ---- common-mode feedback, one a node ----
xcm1  n1p  n1n  vcm cmo1 ib8  vdd vss cmfb
xcm2  n2p  n2n  vcm cmo2 ib9  vdd vss cmfb
xcm3  outp outn vcm cmo3 ib10 vdd vss cmfb

* ---- node 1: 6.37 pF differential at G = 60 uS ----
* floating 5.37 pF as two anti-parallel halves, one bottom plate a side
xc1a  n1p  n1n  cap_cmim w=42.3u l=42.3u
xc1b  n1n  n1p  cap_cmim w=42.3u l=42.3u
* grounded 2 pF a side, so every node's CM load matches node 3
xc1gp n1p  vss  cap_cmim w=36.5u l=36.5u
xc1gn n1n  vss  cap_cmim w=36.5u l=36.5u

* ---- node 2: 12.7 pF differential ----
xc2a  n2p  n2n  cap_cmim w=62.45u l=62.45u
xc2b  n2n  n2p  cap_cmim w=62.45u l=62.45u
xc2gp n2p  vss  cap_cmim w=36.5u l=36.5u
xc2gn n2n  vss  cap_cmim w=36.5u l=36.5u

* ---- node 3: 6.37 pF differential, 2 pF a side from the line driver ----
xc3a  outp outn cap_cmim w=42.3u l=42.3u
xc3b  outn outp cap_cmim w=42.3u l=42.3u

* ---- wire loads, estimated ----
cw1p  n1p  vss 50f
cw1n  n1n  vss 50f
cw2p  n2p  vss 50f
cw2n  n2n  vss 50f
cw3p  outp vss 30f
cw3n  outn vss 30f
cwvb  vb   vss 100f
.ends ladder
