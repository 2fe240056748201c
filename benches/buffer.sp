Waitra buffer: vb buffer loop gain in tracking mode with the real dac, bias, tune cell and eight ota loads, codes 0 and 31
* ------------------------------------------------------------------------------------------------
* buffer.sp: vb buffer loop margin at codes 0 and 31
* ------------------------------------------------------------------------------------------------
* The loop is opened between the buffer output (vb, with every ota load, the tune cell's master
* among them) and its fb gate. At each code a voltage and then a current is injected at that
* point, and the loop gain follows from both (Middlebrook), so the fb gate's own load counts
* exactly. One copy of the IP runs the four AC sweeps in turn, codes 0 and 31.
.include cells/ladder.sp

* ---- supplies ----
vdd    vdd   0 {vdd}
vddd   vddd  0 {vddd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* The trim path and ladder, buffer loop opened
* ------------------------------------------------------------------------------------------------
ibias  vbench ibias 10u

* ---- transmit dac at vcm through 500 ohm a leg, line-driver load ----
bsrcp  srcp 0 v = v(vcm)
bsrcn  srcn 0 v = v(vcm)
rsrcp  srcp inp 500
rsrcn  srcn inn 500
cloadp outp 0 2p
cloadn outn 0 2p

* ---- code and mode inputs through 1 kOhm; vsel 0 gives code 0, vsel 1 code 31; tracking ----
vsel   sel   0 dc 0
bcode  dcode 0 v = v(sel)*v(vddd)
rd0    dcode d0 1k
rd1    dcode d1 1k
rd2    dcode d2 1k
rd3    dcode d3 1k
rd4    dcode d4 1k
rtrack vddd  track 1k

* ---- the IP as in the top level ----
xbias  ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd 0 bias
xdac   d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
xtune  d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd 0 tune
xbuf   vbinac fb vb ib11 vdd 0 vbbuf
xlad   inp inn outp outn vb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10
+      cmc1 cmc1 cmc2 cmc2 cmc3 cmc3 vdd 0 ladder
cwvdac vdac 0 50f
cwvbin vbin 0 50f
cwvcm  vcm  0 200f

* ---- the buffer's other input: vbin, or held at vbin's operating point for the AC sweeps ----
* The tracking loop returns vb to the buffer's other input through the master and its integrator,
* with about 0 dB of gain near 300 kHz at tt. With it closed in AC, the return ratio at the break
* read -70 dB at 1 Hz, peaked at +4.6 dB and crossed 0 dB twice, and the IP opened at fb is then
* no stable system for a margin to be read against. Each code therefore finds its operating point
* with the loop closed (acmode 0), and the AC sweeps then hold the input at that voltage from a
* source without AC (acmode 1), so they read the buffer's own loop at the same operating point,
* with the master's vb input among its loads.
vacmode acmode 0      dc 0
vfixed  fixed  0      dc 0
bhold   vbinac 0      v = v(vbin)*(1 - v(acmode)) + v(fixed)*v(acmode)

* ---- break: vb, vinj, x, vsense, fb; current injected at x ----
vinj   x    vb   dc 0 ac 1
vsense x    fb   dc 0
iinj   0    x    dc 0 ac 0

* ---- starting point of the operating point ----
* Newton misses the whole filter's operating point at ss_cold from its default start; a start
* with every ladder node at the design vcm lets gmin stepping find it. The master's outputs start
* at vcm and the integrator's output near its locked level: from the default start, gmin
* stepping once found a state at tt, code 0, with vb at the tracking loop's lower bound and the
* master 49 % short of the reference. The state reached is still checked before any figure is
* printed.
.nodeset v(xlad.n1p)=1.0 v(xlad.n1n)=1.0 v(xlad.n2p)=1.0 v(xlad.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
.nodeset v(xtune.mop)=1.0 v(xtune.mon)=1.0 v(xtune.o1)=1.85

* ---- operating-point probes, no load on the IP ----
* The product with a unit that is 0 at DC and 1 in AC makes each probe's AC value the operating
* point of its expression: vb and the largest node common-mode error.
vunit  unit  0 dc 0 ac 1
bvb    vbop  0 v = v(vb)*v(unit)
bcm    cmerr 0 v = max(max(abs(v(xlad.n1p) + v(xlad.n1n) - 2*v(vcm)), abs(v(xlad.n2p) + v(xlad.n2n) - 2*v(vcm))), abs(v(outp) + v(outn) - 2*v(vcm)))/2*v(unit)

.control
set num_threads=1
* The transient fallback of the operating point runs 200 us, not ngspice's 10 us: the cmfb's slow
* integrator needs about 20 us to cross its range, and a 10 us run left a mismatch sample with node 2
* 1.2 V above vcm
optran 1 1 1 100n 200u 0
* With the core extracted, gmin and source stepping miss code 0 at ss_cold, and the transient
* fallback then ran past the 30 minute limit; with 1 TOhm from every node to ground (3.3 pA at
* vdd) it finishes, and the whole deck took 2.7 minutes there
option rshunt=1e12

* ---- code 0: operating point with the loop closed, then voltage and current injection ----
op
let hold_v = v(vbin)
alter vfixed dc = $&hold_v
alter vacmode dc = 1
ac dec 20 1 1g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g

* ---- code 31 the same ----
alter vacmode dc = 0
alter vsel dc = 1
alter vinj acmag = 1
alter iinj acmag = 0
op
let hold_v = v(vbin)
alter vfixed dc = $&hold_v
alter vacmode dc = 1
ac dec 20 1 1g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g

* ---- vb and Vd at both codes and their ratios ----
let vb0_v = op1.v(vb)
let vb31_v = op2.v(vb)
let vb_ratio = vb31_v/vb0_v
let vd_ratio = (op1.v(xtune.vdp) - op1.v(xtune.vdn))/(op2.v(xtune.vdp) - op2.v(xtune.vdn))
print vb0_v vb31_v vb_ratio vd_ratio

* ---- state at the operating point ----
* every node common mode within 20 mV of vcm, and vb of each sweep within 1 mV of its code's
* operating point; Vd(0) / Vd(31) within half an LSB of the tune string's 2.66 (both codes
* loaded); at each code the reference current within 4.5 to 10.5 uA and the loop locked (current
* error, read across rload of four sense units, within 0.2 %, both margins at least 50 mV) or
* parked at a bound with the error pointing past it. Codes 0 and 31 sit at or near a bound at
* some corners. A master whose level shift collapsed reads near -90 % at the upper bound, against
* about -24 % for the loop parked there at ss_hot, so an error beyond -50 % is no state of the
* filter.
let cm_list = vector(4)
let cm_list[0] = real(ac1.v(cmerr)[0])
let cm_list[1] = real(ac2.v(cmerr)[0])
let cm_list[2] = real(ac3.v(cmerr)[0])
let cm_list[3] = real(ac4.v(cmerr)[0])
let cm_worst_mv = 1e3*vecmax(cm_list)
let vb_list = vector(4)
let vb_list[0] = abs(real(ac1.v(vbop)[0]) - vb0_v)
let vb_list[1] = abs(real(ac2.v(vbop)[0]) - vb0_v)
let vb_list[2] = abs(real(ac3.v(vbop)[0]) - vb31_v)
let vb_list[3] = abs(real(ac4.v(vbop)[0]) - vb31_v)
let vb_hold_mv = 1e3*vecmax(vb_list)
let vd_err_pct = 100*abs(vd_ratio/2.66 - 1)
let vd_half_pct = 100*(2.66^(1/62) - 1)
print cm_worst_mv vb_hold_mv vd_err_pct vd_half_pct
let state_ok = 1
if cm_worst_mv > 20 | vb_hold_mv > 1 | vd_err_pct > vd_half_pct
  let state_ok = 0
end
foreach code 0 31
  if $code = 0
    set oplot = op1
  else
    set oplot = op2
  end
  let drop = ({$oplot}.v(xtune.mop) - {$oplot}.v(xtune.refnd) + {$oplot}.v(xtune.refpd) - {$oplot}.v(xtune.mon))/2
  let ref_ua = 1e6*drop/25e3
  let err_pct = 100*({$oplot}.v(xtune.mop) - {$oplot}.v(xtune.mon))/(4*drop + 1e-9)
  let lo_mv = 1e3*({$oplot}.v(xtune.vint) - {$oplot}.v(xtune.vlo))
  let hi_mv = 1e3*({$oplot}.v(xtune.vint2) - {$oplot}.v(xtune.vlo))
  echo "code $code: current error $&err_pct %, reference $&ref_ua uA, margins $&lo_mv and $&hi_mv mV"
  let locked = abs(err_pct) le 0.2 & lo_mv ge 50 & hi_mv ge 50
  let parked_hi = hi_mv lt 50 & err_pct lt 0 & err_pct gt -50
  let parked_lo = lo_mv lt 50 & err_pct gt 0 & err_pct lt 50
  if ref_ua < 4.5 | ref_ua > 10.5 | (locked = 0 & parked_hi = 0 & parked_lo = 0)
    let state_ok = 0
  end
end
if state_ok = 0
  echo "buffer: the operating point is not the filter's (node common mode, vb moved for the sweeps, a code not loaded or the tracking loop neither locked nor at a bound)"
end

* ------------------------------------------------------------------------------------------------
* Loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
* ------------------------------------------------------------------------------------------------
let tv0 = -ac1.v(vb)/ac1.v(x)
let ti0 = ac2.i(vinj)/ac2.i(vsense)
let t0 = (tv0*ti0 - 1)/(tv0 + ti0 + 2)
let t0db = db(t0)
let t0ph = 180/pi*cph(t0)

let tv31 = -ac3.v(vb)/ac3.v(x)
let ti31 = ac4.i(vinj)/ac4.i(vsense)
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
if fu0 > 0 & fu31 > 0 & ph0 > -900 & ph31 > -900 & dc0 > -900 & dc31 > -900 & vb_ratio > 1 & state_ok = 1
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
