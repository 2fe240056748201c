Waitra cmloop: common-mode loop margin by double injection, and steps at the ends of the correction range
* ------------------------------------------------------------------------------------------------
* cmloop.sp: common-mode loop margin and steps of nodes 1 to 3
* ------------------------------------------------------------------------------------------------
.include cells/ladder.sp

* ---- supplies ----
vdd    vdd    0 {vdd}
vddd   vddd   0 {vddd}
vbench vbench 0 {vdd}

* ---- bench load of each node's common mode, per side ----
* 10 uA per ota output on the node, into it (load = 1) or out of it (load = -1), takes the cmfb
* toward either end of its range, which is +11.9 and -19.0 uA an ota sink at ss_hot, the narrowest
* (cmfb_range). The loads ramp in over the first 1 us and the step follows at 25 us; the control
* section writes each source's waveform.
.param step=2u tstep=25u unit_load=10u
.csparam step={step}
.csparam tstep={tstep}
.csparam unit_load={unit_load}

* ------------------------------------------------------------------------------------------------
* The IP at code 16 in tracking mode, each node's loop broken between its cmfb and its ota
* ------------------------------------------------------------------------------------------------
* At DC every break is a pair of 0 V sources, so the three loops are closed; each AC sweep drives
* one break at a time.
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
rtrack vddd track 1k
cloadp outp 0 2p
cloadn outn 0 2p
xbias  ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd 0 bias
xdac   d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
xtune  d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd 0 tune
xbuf   vbin vb vb ib11 vdd 0 vbbuf
xlad   inp inn outp outn vb vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10
+      cmo1 cmi1 cmo2 cmi2 cmo3 cmi3 vdd 0 ladder
cwvdac vdac 0 50f
cwvbin vbin 0 50f
cwvcm  vcm  0 200f

* break: cmo, vinj, x, vsense, cmi; current injected at x (Middlebrook)
vinj1   x1 cmo1 dc 0 ac 0
vsense1 x1 cmi1 dc 0
iinj1   0  x1   dc 0 ac 0
vinj2   x2 cmo2 dc 0 ac 0
vsense2 x2 cmi2 dc 0
iinj2   0  x2   dc 0 ac 0
vinj3   x3 cmo3 dc 0 ac 0
vsense3 x3 cmi3 dc 0
iinj3   0  x3   dc 0 ac 0

* ---- starting point of the operating point ----
* Newton misses the whole filter's operating point at ss_cold from its default start; a start
* with every ladder node at the design vcm lets gmin stepping find it. The master's outputs start
* at vcm and the integrator's output near its locked level, as in the buffer deck. The state
* reached is still checked before any figure is printed.
.nodeset v(xlad.n1p)=1.0 v(xlad.n1n)=1.0 v(xlad.n2p)=1.0 v(xlad.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
.nodeset v(xtune.mop)=1.0 v(xtune.mon)=1.0 v(xtune.o1)=1.85

* ---- node loads, bench sources outside the IP ----
iload1p 0 xlad.n1p dc 0 pwl(0 0 1 0)
iload1n 0 xlad.n1n dc 0 pwl(0 0 1 0)
iload2p 0 xlad.n2p dc 0 pwl(0 0 1 0)
iload2n 0 xlad.n2n dc 0 pwl(0 0 1 0)
iload3p 0 outp     dc 0 pwl(0 0 1 0)
iload3n 0 outn     dc 0 pwl(0 0 1 0)

* ---- operating-point probes ----
* The product with a unit that is 0 at DC and 1 in AC makes each probe's AC value the operating
* point of its expression, so the state is checked without a separate operating point.
vunit  unit   0 dc 0 ac 1
bcmall cmall  0 v = max(max(abs(v(xlad.n1p) + v(xlad.n1n) - 2*v(vcm)), abs(v(xlad.n2p) + v(xlad.n2n) - 2*v(vcm))), abs(v(outp) + v(outn) - 2*v(vcm)))/2*v(unit)
blerr  lockerr 0 v = 100*(v(xtune.mop) - v(xtune.mon))/max(4*(v(xtune.mop) - v(xtune.refnd) + v(xtune.refpd) - v(xtune.mon))/2, 1m)*v(unit)
blref  lockref 0 v = 1e6*(v(xtune.mop) - v(xtune.refnd) + v(xtune.refpd) - v(xtune.mon))/2/25e3*v(unit)
bllo   locklo  0 v = 1e3*(v(xtune.vint) - v(xtune.vlo))*v(unit)
blhi   lockhi  0 v = 1e3*(v(xtune.vint2) - v(xtune.vlo))*v(unit)

.control
set num_threads=1
* The transient fallback of the operating point runs 200 us, not ngspice's 10 us: the cmfb's slow
* integrator needs about 20 us to cross its range, and a 10 us run left a mismatch sample with node 2
* 1.2 V above vcm
optran 1 1 1 100n 200u 0
* 1 TOhm from every node to ground (3.3 pA at vdd), as in the buffer deck: with it gmin stepping
* finds the tracking mode's operating point at tt, which without it took the transient fallback
option rshunt=1e12

* ------------------------------------------------------------------------------------------------
* Loop gain by double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)
* ------------------------------------------------------------------------------------------------
* ac1, ac3 and ac5 take the voltage injection of nodes 1 to 3, ac2, ac4 and ac6 the current
foreach k 1 2 3
  alter vinj$k acmag = 1
  ac dec 20 1u 1g
  alter vinj$k acmag = 0
  alter iinj$k acmag = 1
  ac dec 20 1u 1g
  alter iinj$k acmag = 0
end

* ---- state at the operating point ----
* every node common mode within 20 mV of vcm, and the tracking loop locked: the master's current
* error within 0.2 %, the reference current within 4.5 to 10.5 uA and the integrator at least
* 50 mV from either bound
let cm_worst_mv = 1e3*real(ac1.v(cmall)[0])
let lock_err_pct = real(ac1.v(lockerr)[0])
let lock_ref_ua = real(ac1.v(lockref)[0])
let lock_lo_mv = real(ac1.v(locklo)[0])
let lock_hi_mv = real(ac1.v(lockhi)[0])
print cm_worst_mv lock_err_pct lock_ref_ua lock_lo_mv lock_hi_mv
let state_ok = 0
if cm_worst_mv < 20 & abs(lock_err_pct) <= 0.2 & lock_ref_ua >= 4.5 & lock_ref_ua <= 10.5 & lock_lo_mv >= 50 & lock_hi_mv >= 50
  let state_ok = 1
else
  echo "cmloop: the operating point is not the filter's (node common mode, or the tracking loop not locked)"
end

* ---- margin of each node ----
* The sweep starts at 1 uHz, below the slow integrator's pole and the node's, where the phase
* lies near 0 and cph follows it from there without a wrap; a start outside -90 to +30 degrees
* gives no figure. A phase below -180 degrees anywhere below crossover is a conditionally stable
* loop, which a Bode margin cannot judge, and gives no figure.
let loop_ok = 1
let pm_deg = 1e3
let gain_db = 1e3
let fu_mhz = 1e3
set volt = ( ac1 ac3 ac5 )
set curr = ( ac2 ac4 ac6 )
foreach k 1 2 3
  set vplot = $volt[$k]
  set cplot = $curr[$k]
  let tv = -{$vplot}.v(cmo$k)/{$vplot}.v(x$k)
  let ti = {$cplot}.i(vinj$k)/{$cplot}.i(vsense$k)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = -1
  let ph = -1e3
  let dc = -1e3
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph at=fu
  meas ac dc find tdb at=1e3
  let below = tph*(real(frequency) lt fu)
  let lowest = vecmin(below)
  let start = tph[0]
  if fu > 0 & ph > -900 & dc > -900 & lowest > -180 & start > -90 & start < 30
    let pm$k = 180 + ph
    let fu$k = fu/1e6
    let gain$k = dc
    echo "node $k: crossover $&fu Hz, phase $&ph deg, lowest phase below crossover $&lowest deg, gain at 1 kHz $&dc dB"
    if pm$k < pm_deg
      let pm_deg = pm$k
    end
    if gain$k < gain_db
      let gain_db = gain$k
    end
    if fu$k < fu_mhz
      let fu_mhz = fu$k
    end
  else
    echo "cmloop: node $k has no crossover, an unanchored phase ($&start deg at 1 uHz) or a phase below -180 degrees before crossover ($&lowest deg)"
    let loop_ok = 0
  end
end

* ------------------------------------------------------------------------------------------------
* Common-mode steps at either end of the correction range
* ------------------------------------------------------------------------------------------------
* Each node's load ramps in over the first 1 us, and a 2 uA step per side follows at 25 us. Settled
* means the node common mode stays within 1 mV of its final value over the last 5 us, which a loop
* with growing or lasting ringing never reaches, and lies within 20 mV of vcm before and after the
* step. The results cross from the transient plots to the figures as variables.
* The control section writes the loads into the sources, and each run follows the AC sweeps
* without a reset: after a reset in tracking mode no operating point of a step run was found at tt
* (Newton, gmin and source stepping missed it, and the transient fallback stopped at its first
* timepoint with every node at NaN).
set steps_ok = 1
set settle_max = 0
set peak_max = 0
option noinit
save v(xlad.n1p) v(xlad.n1n) v(xlad.n2p) v(xlad.n2n) v(outp) v(outn) v(vcm)
foreach side 1 -1
  let first = $side*3*unit_load
  let other = $side*2*unit_load
  let first_step = first + step
  let other_step = other + step
  let edge = tstep + 10n
  alter @iload1p[pwl] = [ 0 0 1u $&first $&tstep $&first $&edge $&first_step ]
  alter @iload1n[pwl] = [ 0 0 1u $&first $&tstep $&first $&edge $&first_step ]
  alter @iload2p[pwl] = [ 0 0 1u $&other $&tstep $&other $&edge $&other_step ]
  alter @iload2n[pwl] = [ 0 0 1u $&other $&tstep $&other $&edge $&other_step ]
  alter @iload3p[pwl] = [ 0 0 1u $&other $&tstep $&other $&edge $&other_step ]
  alter @iload3n[pwl] = [ 0 0 1u $&other $&tstep $&other $&edge $&other_step ]
  tran 20n 45u 0 100n
  let e1 = (v(xlad.n1p) + v(xlad.n1n))/2 - v(vcm)
  let e2 = (v(xlad.n2p) + v(xlad.n2n))/2 - v(vcm)
  let e3 = (v(outp) + v(outn))/2 - v(vcm)
  foreach k 1 2 3
    let e = e$k
    let cm_rest = -1
    let cm_final = -1
    let peak = -1
    let last = -1
    meas tran cm_rest find e at=24.9u
    meas tran cm_final find e at=45u
    let dev = abs(e - cm_final)
    meas tran peak max dev from=25u to=45u
    meas tran last max dev from=40u to=45u
    if cm_rest > -1 & cm_final > -1 & peak > -1 & last > -1
      let rest_mv = 1e3*cm_rest
      let final_mv = 1e3*cm_final
      let peak_mv = 1e3*peak
      let last_mv = 1e3*last
      let tsettle = 25u
      if peak > 1m
        meas tran tsettle when dev=1m cross=last
      end
      let tsettle_us = (tsettle - 25u)*1e6
      echo "step node $k load $side: cm at rest $&rest_mv mV, final $&final_mv mV, peak $&peak_mv mV, last 5 us $&last_mv mV, settled in $&tsettle_us us"
      if abs(rest_mv) < 20 & abs(final_mv) < 20 & last_mv < 1 & peak_mv > 1
        if tsettle_us > $settle_max
          set settle_max = "$&tsettle_us"
        end
        if peak_mv > $peak_max
          set peak_max = "$&peak_mv"
        end
      else
        echo "cmloop: the step on node $k with load $side did not settle near vcm"
        set steps_ok = 0
      end
    else
      echo "cmloop: a step measure on node $k with load $side did not run"
      set steps_ok = 0
    end
  end
end

* ------------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------------
setplot ac6
if state_ok = 1 & loop_ok = 1 & $steps_ok = 1
  let settle_us = $settle_max
  let step_peak_mv = $peak_max
  print pm1 pm2 pm3
  print fu1 fu2 fu3
  print settle_us step_peak_mv
  print pm_deg
  print gain_db
  print fu_mhz
else
  echo "cmloop: no figure"
end
.endc
.end
