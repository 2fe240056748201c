* tune_lock.sp: run `ngspice -b benches/blocks/tune_lock.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* tune_lock.sp: lock of the tracking loop at codes 16, 0, 15 and 31
* ------------------------------------------------------------------------------------------------
* The master ota and cmfb are the extracted ones (make layout); the loop drives vb through the vb
* buffer, loaded by the master alone. The current error is the voltage across rload (four units)
* over four times the mean drop of the two sense resistors (one 25 kOhm unit each). A code whose loop cannot reach its
* G inside the bounds parks at a bound, which the margins show.
.include corner.spice
.include build/layout/ota.spice
.include build/layout/cmfb.spice
.include cells/bias.sp
.include cells/dac.sp
.include cells/vbbuf.sp
.include cells/tune.sp
.option method=gear reltol=1e-4 klu

* ------------------------------------------------------------------------------------------------
* Supplies, bias current and code
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vddd      vddd   0      {vddd}
vbench    vbench 0      {vdd}
ibias     vbench ibias  10u
vd0       d0     0      0
vd1       d1     0      0
vd2       d2     0      0
vd3       d3     0      0
vd4       d4     0      {vddd}
vtrack    track  0      {vddd}

xbias     ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd 0 bias
xdac      d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
xtune     d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd 0 tune
xbuf      vbin vb vb ib11 vdd 0 vbbuf
* start of Newton
.nodeset v(xtune.o1)=1.5 v(vb)=0.46 v(vbin)=0.46 v(xtune.vint)=0.46 v(xtune.xmaster.ref)=0.46

* sinks for the filter's ota and cmfb bias outputs
vsink1    ib1    0      0.8
vsink8    ib8    0      0.8

.control
set wr_singlescale

* Newton from ngspice's default start can land on a state with the master's level shift
* collapsed and vint at a bound, which no power-up reaches; o1 beside eax and vb mid-range, as in
* the trim bench, lead it to the lock at most codes, and a state more than 1 % off is taken again
* from a transient after a supply step
op
let high = v(vddd)
set level = "$&high"

* ---- codes 16, 0, 15 and 31 ----
foreach code 16 0 15 31
  alter vd0 dc = 0
  alter vd1 dc = 0
  alter vd2 dc = 0
  alter vd3 dc = 0
  alter vd4 dc = 0
  if $code = 16
    alter vd4 dc = $level
  end
  if $code = 15
    alter vd0 dc = $level
    alter vd1 dc = $level
    alter vd2 dc = $level
    alter vd3 dc = $level
  end
  if $code = 31
    alter vd0 dc = $level
    alter vd1 dc = $level
    alter vd2 dc = $level
    alter vd3 dc = $level
    alter vd4 dc = $level
  end
  op
  let first = 25 * (v(xtune.mop) - v(xtune.mon)) / ((v(xtune.mop) - v(xtune.refnd) + v(xtune.refpd) - v(xtune.mon)) / 2)
  if abs(first) > 1
    echo "retried at code $code: Newton's state reads $&first %, taken again from a transient after a supply step"
    optran 0 0 0 100n 200u 0
    op
    optran 1 1 1 100n 10u 0
  end
  let err_pct = 25 * (v(xtune.mop) - v(xtune.mon)) / ((v(xtune.mop) - v(xtune.refnd) + v(xtune.refpd) - v(xtune.mon)) / 2)
  let vd_mv = 1000 * (v(xtune.vdp) - v(xtune.vdn))
  let iref_ua = 1e6 * (v(xtune.mop) - v(xtune.refnd) + v(xtune.refpd) - v(xtune.mon)) / 2 / 25e3
  let margin_lo_mv = 1000 * (v(xtune.vint) - v(xtune.vlo))
  let margin_hi_mv = 1000 * (v(xtune.vint2) - v(xtune.vlo))
  let top_v = v(xtune.vint) + v(xtune.vint2) - v(xtune.vlo)
  let vb_v = v(vb)
  let idd_ua = -1e6 * i(vdd)
  echo "code $code vb $&vb_v err_pct $&err_pct margin_lo_mv $&margin_lo_mv margin_hi_mv $&margin_hi_mv top_v $&top_v vd_mv $&vd_mv iref_ua $&iref_ua idd_ua $&idd_ua"
end
.endc
.end
