Waitra cmloop: common-mode loop margin, broken at cmc of each node
* ------------------------------------------------------------------------------------------------
* cmloop.sp: common-mode loop margin of nodes 1 to 3
* ------------------------------------------------------------------------------------------------
* Three copies of the filter, each with one node's loop opened by a series source between the
* cmfb output and the ota cmc gates. The gates look like an open circuit against the cmfb's
* diode, so -v(cmo)/v(cmi) is the loop gain, with every load kept in place.
.include cells/ladder.sp

* ---- supplies and code 16 ----
vdd    vdd  0 {vdd}
vddd   vddd 0 {vddd}
vbench vbench 0 {vdd}

.subckt cmcopy vdd vddd vbench node1=0 node2=0 node3=0
ibias  vbench ibias 10u
bsrcp  srcp 0 v = v(vcm)
bsrcn  srcn 0 v = v(vcm)
rsrcp  srcp inp 500
rsrcn  srcn inn 500
rd0    0    d0 1k
rd1    0    d1 1k
rd2    0    d2 1k
rd3    0    d3 1k
rd4    vddd d4 1k
cloadp outp 0 2p
cloadn outn 0 2p
xbias  ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcm vdd 0 bias
xdac   d0 d1 d2 d3 d4 vdac vdd vddd 0 dac
xbuf   vdac vb vb ib11 vdd 0 vbbuf
xlad   inp inn outp outn vb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10
+      cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd 0 ladder
vinj1  cmi1 cmo1 dc 0 ac {node1}
vinj2  cmi2 cmo2 dc 0 ac {node2}
vinj3  cmi3 cmo3 dc 0 ac {node3}
.ends cmcopy

xn1 vdd vddd vbench cmcopy node1=1
xn2 vdd vddd vbench cmcopy node2=1
xn3 vdd vddd vbench cmcopy node3=1

.control
set num_threads=1
ac dec 40 1k 1g
let t1 = -v(xn1.cmo1)/v(xn1.cmi1)
let t2 = -v(xn2.cmo2)/v(xn2.cmi2)
let t3 = -v(xn3.cmo3)/v(xn3.cmi3)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
meas ac fu1 when t1db=0 fall=1
meas ac fu2 when t2db=0 fall=1
meas ac fu3 when t3db=0 fall=1
meas ac ph1 find t1ph at=fu1
meas ac ph2 find t2ph at=fu2
meas ac ph3 find t3ph at=fu3
meas ac dc1 find t1db at=1k
meas ac dc2 find t2db at=1k
meas ac dc3 find t3db at=1k
* cph starts from the 1 kHz phase, which lies past -180 degrees on some nodes and corners, so
* the crossover phase is brought into (-360, 0] first
let pm1 = 180 + ph1 - 360*ceil(ph1/360)
let pm2 = 180 + ph2 - 360*ceil(ph2/360)
let pm3 = 180 + ph3 - 360*ceil(ph3/360)
let pm12 = (pm1 + pm2 - abs(pm1 - pm2))/2
let pm_deg = (pm12 + pm3 - abs(pm12 - pm3))/2
let dc12 = (dc1 + dc2 - abs(dc1 - dc2))/2
let gain_db = (dc12 + dc3 - abs(dc12 - dc3))/2
print pm1 pm2 pm3
print pm_deg
print gain_db
.endc
.end
