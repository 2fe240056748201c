Waitra buffer: vb buffer loop gain with the real dac, bias and seven ota loads, codes 0 and 31
* ------------------------------------------------------------------------------------------------
* buffer.sp: vb buffer loop margin at codes 0 and 31
* ------------------------------------------------------------------------------------------------
* The loop is opened between the buffer output (vb, with every ota load) and its fb gate. At each
* code one copy of the IP takes a voltage and another a current injection at that point, and the
* loop gain follows from both (Middlebrook), so the fb gate's own load counts exactly.
.include cells/ladder.sp

* ---- supplies ----
vdd    vdd   0 {vdd}
vddd   vddd  0 {vddd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* One copy of the trim path and ladder
* ------------------------------------------------------------------------------------------------
* code 0 or 1 sets every code bit, so the copy runs at code 0 or code 31
.subckt bufcopy vdd vddd vbench code=0 vinject=0 iinject=0
ibias  vbench ibias 10u

* ---- transmit dac at vcm through 500 ohm a leg, line-driver load ----
bsrcp  srcp 0 v = v(vcm)
bsrcn  srcn 0 v = v(vcm)
rsrcp  srcp inp 500
rsrcn  srcn inn 500
cloadp outp 0 2p
cloadn outn 0 2p

* ---- code inputs through 1 kOhm ----
vcode  dcode 0 {code*vddd}
rd0    dcode d0 1k
rd1    dcode d1 1k
rd2    dcode d2 1k
rd3    dcode d3 1k
rd4    dcode d4 1k

* ---- the IP as in the top level, buffer loop opened ----
xbias  ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vcm vdd 0 bias
xdac   d0 d1 d2 d3 d4 vdac vdd vddd 0 dac
xbuf   vdac fb vb ib11 vdd 0 vbbuf
xlad   inp inn outp outn vb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10
+      cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 vdd 0 ladder
cwvdac vdac 0 50f
cwvcm  vcm  0 200f

* ---- break: vb, vinj, x, vsense, fb; current injected at x ----
vinj   x    vb   dc 0 ac {vinject}
vsense x    fb   dc 0
iinj   0    x    dc 0 ac {iinject}
.ends bufcopy

* ---- voltage and current injection at codes 0 and 31 ----
xvolt0  vdd vddd vbench bufcopy code=0 vinject=1
xcurr0  vdd vddd vbench bufcopy code=0 iinject=1
xvolt31 vdd vddd vbench bufcopy code=1 vinject=1
xcurr31 vdd vddd vbench bufcopy code=1 iinject=1

* ---- starting point of the operating point ----
* Newton misses the whole filter's operating point at ss_cold from its default start; a start
* with every ladder node at the design vcm lets gmin stepping find it. The state reached is
* still checked before any figure is printed.
.nodeset v(xvolt0.xlad.n1p)=1.0 v(xvolt0.xlad.n1n)=1.0 v(xvolt0.xlad.n2p)=1.0 v(xvolt0.xlad.n2n)=1.0 v(xvolt0.outp)=1.0 v(xvolt0.outn)=1.0
.nodeset v(xcurr0.xlad.n1p)=1.0 v(xcurr0.xlad.n1n)=1.0 v(xcurr0.xlad.n2p)=1.0 v(xcurr0.xlad.n2n)=1.0 v(xcurr0.outp)=1.0 v(xcurr0.outn)=1.0
.nodeset v(xvolt31.xlad.n1p)=1.0 v(xvolt31.xlad.n1n)=1.0 v(xvolt31.xlad.n2p)=1.0 v(xvolt31.xlad.n2n)=1.0 v(xvolt31.outp)=1.0 v(xvolt31.outn)=1.0
.nodeset v(xcurr31.xlad.n1p)=1.0 v(xcurr31.xlad.n1n)=1.0 v(xcurr31.xlad.n2p)=1.0 v(xcurr31.xlad.n2n)=1.0 v(xcurr31.outp)=1.0 v(xcurr31.outn)=1.0

* ---- vb probes, no load on vb ----
* The product with a unit that is 0 at DC and 1 in AC makes each probe's AC value the operating
* point of its vb, so the codes are checked without a second operating point.
vunit    unit    0 dc 0 ac 1
bprobe0  probe0  0 v = v(xvolt0.vb)*v(unit)
bprobe31 probe31 0 v = v(xvolt31.vb)*v(unit)

* ---- operating-point probes ----
* largest node common-mode error of each copy, vb against the loaded code's tap, and the step
* between that tap and its neighbour
bcm_xvolt0   cm_xvolt0   0 v = max(max(abs(v(xvolt0.xlad.n1p) + v(xvolt0.xlad.n1n) - 2*v(xvolt0.vcm)), abs(v(xvolt0.xlad.n2p) + v(xvolt0.xlad.n2n) - 2*v(xvolt0.vcm))), abs(v(xvolt0.outp) + v(xvolt0.outn) - 2*v(xvolt0.vcm)))/2*v(unit)
bcm_xcurr0   cm_xcurr0   0 v = max(max(abs(v(xcurr0.xlad.n1p) + v(xcurr0.xlad.n1n) - 2*v(xcurr0.vcm)), abs(v(xcurr0.xlad.n2p) + v(xcurr0.xlad.n2n) - 2*v(xcurr0.vcm))), abs(v(xcurr0.outp) + v(xcurr0.outn) - 2*v(xcurr0.vcm)))/2*v(unit)
bcm_xvolt31  cm_xvolt31  0 v = max(max(abs(v(xvolt31.xlad.n1p) + v(xvolt31.xlad.n1n) - 2*v(xvolt31.vcm)), abs(v(xvolt31.xlad.n2p) + v(xvolt31.xlad.n2n) - 2*v(xvolt31.vcm))), abs(v(xvolt31.outp) + v(xvolt31.outn) - 2*v(xvolt31.vcm)))/2*v(unit)
bcm_xcurr31  cm_xcurr31  0 v = max(max(abs(v(xcurr31.xlad.n1p) + v(xcurr31.xlad.n1n) - 2*v(xcurr31.vcm)), abs(v(xcurr31.xlad.n2p) + v(xcurr31.xlad.n2n) - 2*v(xcurr31.vcm))), abs(v(xcurr31.outp) + v(xcurr31.outn) - 2*v(xcurr31.vcm)))/2*v(unit)
bvberr0  vberr0  0 v = max(abs(v(xvolt0.vb)/v(xvolt0.xdac.t0) - 1), abs(v(xcurr0.vb)/v(xcurr0.xdac.t0) - 1))*v(unit)
bvberr31 vberr31 0 v = max(abs(v(xvolt31.vb)/v(xvolt31.xdac.t31) - 1), abs(v(xcurr31.vb)/v(xcurr31.xdac.t31) - 1))*v(unit)
btap0    tap0    0 v = (v(xvolt0.xdac.t1)/v(xvolt0.xdac.t0) - 1)*v(unit)
btap31   tap31   0 v = (v(xvolt31.xdac.t31)/v(xvolt31.xdac.t30) - 1)*v(unit)

.control
set num_threads=1

ac dec 20 1 1g

* ---- vb at both codes and their ratio ----
let vb0_v = real(v(probe0)[0])
let vb31_v = real(v(probe31)[0])
let vb_ratio = vb31_v/vb0_v
print vb0_v vb31_v vb_ratio

* ---- state at the operating point ----
* every node common mode within 20 mV of vcm, and vb at the loaded code's tap within half a step
let cm_list = vector(4)
let cm_list[0] = real(v(cm_xvolt0)[0])
let cm_list[1] = real(v(cm_xcurr0)[0])
let cm_list[2] = real(v(cm_xvolt31)[0])
let cm_list[3] = real(v(cm_xcurr31)[0])
let cm_worst_mv = 1e3*vecmax(cm_list)
let vb_err0_pct = 100*real(v(vberr0)[0])
let vb_err31_pct = 100*real(v(vberr31)[0])
let tap_step0_pct = 100*real(v(tap0)[0])
let tap_step31_pct = 100*real(v(tap31)[0])
print cm_worst_mv vb_err0_pct vb_err31_pct tap_step0_pct tap_step31_pct
let state_ok = 0
if cm_worst_mv < 20 & vb_err0_pct < tap_step0_pct/2 & vb_err31_pct < tap_step31_pct/2 & tap_step0_pct > 1 & tap_step31_pct > 1
  let state_ok = 1
else
  echo "buffer: the operating point is not the filter's (node common mode or vb off its tap)"
end

* ------------------------------------------------------------------------------------------------
* Loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
* ------------------------------------------------------------------------------------------------
let tv0 = -v(xvolt0.vb)/v(xvolt0.x)
let ti0 = i(v.xcurr0.vinj)/i(v.xcurr0.vsense)
let t0 = (tv0*ti0 - 1)/(tv0 + ti0 + 2)
let t0db = db(t0)
let t0ph = 180/pi*cph(t0)

let tv31 = -v(xvolt31.vb)/v(xvolt31.x)
let ti31 = i(v.xcurr31.vinj)/i(v.xcurr31.vsense)
let t31 = (tv31*ti31 - 1)/(tv31 + ti31 + 2)
let t31db = db(t31)
let t31ph = 180/pi*cph(t31)

* ------------------------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------------------------
* Each result starts at a value that no run gives, so a measure that did not run leaves it
* there and no figure is printed.
let fu0 = -1
let fu31 = -1
let ph0 = -1e3
let ph31 = -1e3
let dc0 = -1e3
let dc31 = -1e3
meas ac fu0 when t0db=0 fall=1
meas ac fu31 when t31db=0 fall=1
meas ac ph0 find t0ph at=fu0
meas ac ph31 find t31ph at=fu31
meas ac dc0 find t0db at=1
meas ac dc31 find t31db at=1

* ------------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------------
* A code that did not load (a latch left undecided by the operating point) pulls the ratio toward
* 1, away from the string's span of about 1.7, and then no figure is printed.
if fu0 > 0 & fu31 > 0 & ph0 > -900 & ph31 > -900 & dc0 > -900 & dc31 > -900 & vb_ratio > 1.4 & vb_ratio < 2 & state_ok = 1
  let pm0_deg = 180 + ph0 - 360*ceil(ph0/360)
  let pm31_deg = 180 + ph31 - 360*ceil(ph31/360)
  let pm_deg = (pm0_deg + pm31_deg - abs(pm0_deg - pm31_deg))/2
  let fu0_mhz = fu0/1e6
  let fu31_mhz = fu31/1e6
  let fu_mhz = (fu0_mhz + fu31_mhz - abs(fu0_mhz - fu31_mhz))/2
  let gain0_db = dc0
  let gain31_db = dc31
  let gain_db = (dc0 + dc31 - abs(dc0 - dc31))/2
  print pm0_deg pm31_deg
  print fu0_mhz fu31_mhz
  print gain0_db gain31_db
  print pm_deg
  print fu_mhz
  print gain_db
else
  echo "buffer: a loop measure failed, a code did not load or the state is wrong, no figure"
end
.endc
.end
