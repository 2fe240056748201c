Waitra startup: settle and lock in tracking mode from a supply ramp, from node common modes at either rail, from a dead reference and from the integrator at its upper bound
* ------------------------------------------------------------------------------------------------
* startup.sp: start-up of the common-mode loops, the tracking loop and the Vb path
* ------------------------------------------------------------------------------------------------
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp

* ------------------------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------------------------
* ---- supplies, from full*level to level in tramp ----
* planted = 1 and 2 run one short case that must give no figure (tests/test_post_startup.py):
* the dead reference and the integrator at its upper bound, neither ever released
.param full=0 fulld=0 tramp=10u hold=0 release=200n hi=0 lo=0 dead=0 bound=0
.param planted=0
.csparam planted={planted}
vdd    vdd    0  pwl(0 {full*vdd}   {tramp} {vdd})
vddd   vddd   0  pwl(0 {fulld*vddd} {tramp} {vddd})
vsig   sig    0  dc 0

* ---- code 16, tracking ----
vd0    d0s    0  dc 0
vd1    d1s    0  dc 0
vd2    d2s    0  dc 0
vd3    d3s    0  dc 0
bd4    d4s    0  v = v(vddd)
btrack tracks 0  v = v(vddd)

* ---- hold switches, opened at release ----
* bench devices outside the IP, reaching its nets by hierarchical name
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vhold  hold     0  pwl(0 {hold} {release} {hold} {release+1n} 0)
bhi    ctlhi    0  v = {hi}*v(hold)
blo    ctllo    0  v = {lo}*v(hold)
bdead  ctldead  0  v = {dead}*v(hold)
bbound ctlbound 0  v = {bound}*v(hold)

* every node at vdd
shi1p  xip.xlad.n1p  vdd  ctlhi   0  hold
shi1n  xip.xlad.n1n  vdd  ctlhi   0  hold
shi2p  xip.xlad.n2p  vdd  ctlhi   0  hold
shi2n  xip.xlad.n2n  vdd  ctlhi   0  hold
shi3p  outp          vdd  ctlhi   0  hold
shi3n  outn          vdd  ctlhi   0  hold

* every node at vss
slo1p  xip.xlad.n1p  0    ctllo   0  hold
slo1n  xip.xlad.n1n  0    ctllo   0  hold
slo2p  xip.xlad.n2p  0    ctllo   0  hold
slo2n  xip.xlad.n2n  0    ctllo   0  hold
slo3p  outp          0    ctllo   0  hold
slo3n  outn          0    ctllo   0  hold

* references at zero current: the dac's nMOS gates at vss and pMOS gates at vdd, and the tune
* cell's flat current with its mirror gates
sdeadn xip.xdac.vn   0    ctldead 0  hold
sdeadc xip.xdac.vc   0    ctldead 0  hold
sdeadp xip.vpref     vdd  ctldead 0  hold
sdeadt xip.ib14      0    ctldead 0  hold
sdeadg xip.xtune.tpg vdd  ctldead 0  hold

* integrator output at vdd, which steers the whole tail into vint and holds it at its upper bound
sbound xip.xtune.o1  vdd  ctlbound 0 hold

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------------------------
* Cases, one record each
* ------------------------------------------------------------------------------------------------
* Each record ends with the lock nodes of the tune cell, read at its end
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xip.xlad.n1p) v(xip.xlad.n1n) v(xip.xlad.n2p) v(xip.xlad.n2n) v(outp) v(outn) v(vcm) v(xip.vb) v(vdd)
save v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)

if planted = 0

* ---- ramp10u: 10 us supply ramp, judged from t = 0 ----
* The supply ramps integrate with backward Euler (gear, order 1, set after each reset). The
* level-shifter latches power up against their inputs and flip once vddd passes about 0.7 V,
* and the reference snaps on near vdd = 1 V; second-order gear and trap stop at these events
* with 'timestep too small' at some corners.
option maxord=1
tran 10n 60u 0 200n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_ramp10u.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)

* ---- railhi: every node held at vdd, released at 10 us ----
* vdd ramps in 1 us under the hold, since the operating point with every node at a rail fails
* at the slow corners and ngspice's transient fallback then costs minutes
alterparam fulld=1
alterparam tramp=1u
alterparam hold=1
alterparam release=10u
alterparam hi=1
reset
option maxord=1
tran 10n 70u 0 200n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_railhi.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)

* ---- raillo: every node held at vss, released at 10 us ----
alterparam hi=0
alterparam lo=1
reset
option maxord=1
tran 10n 70u 0 200n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_raillo.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)

* ---- bound: integrator held at its upper bound, released at 10 us ----
alterparam lo=0
alterparam bound=1
reset
option maxord=1
tran 10n 70u 0 200n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_bound.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)

* ---- refdead: full supply, both references held at zero current, released at 0.2 us ----
* reset restores second-order gear from the .option line
alterparam full=1
alterparam tramp=1n
alterparam release=200n
alterparam bound=0
alterparam dead=1
reset
tran 10n 60u 0 200n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_refdead.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)

end

* ---- planted 1: refdead with both references never released ----
if planted = 1
alterparam full=1
alterparam tramp=1n
alterparam hold=1
alterparam release=1
alterparam dead=1
reset
tran 10n 30u 0 200n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_refdead.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)
end

* ---- planted 2: bound with the integrator never released ----
if planted = 2
alterparam fulld=1
alterparam tramp=1u
alterparam hold=1
alterparam release=1
alterparam bound=1
reset
option maxord=1
tran 10n 30u 0 200n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_bound.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)
end

.endc
.end
