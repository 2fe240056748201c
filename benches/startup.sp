Waitra startup: settle from a supply ramp, from node common modes at either rail and from a dead reference
* ------------------------------------------------------------------------------------------------
* startup.sp: start-up of the common-mode loops and the Vb path
* ------------------------------------------------------------------------------------------------
* One transient a case, each written to its own file for the post script:
*   ramp10u  supply from 0 V in 10 us, judged from t = 0
*   railhi   full supply, every node held at vdd until 0.2 us, judged from the release
*   raillo   full supply, every node held at vss until 0.2 us, judged from the release
*   refdead  full supply, reference held at zero current until 0.2 us, judged from the release
*   ramp10m  supply from 0 V in 10 ms, judged from the end of the ramp
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp

* ---- supplies: from v0 (0 or full) to full in tramp ----
.param full=0 tramp=10u hold=0 hi=0 lo=0 dead=0
vdd    vdd  0 pwl(0 {full*vdd} {tramp} {vdd})
vddd   vddd 0 pwl(0 {full*vddd} {tramp} {vddd})
vsig   sig  0 dc 0

* ---- code 16 ----
vd0    d0s  0 dc 0
vd1    d1s  0 dc 0
vd2    d2s  0 dc 0
vd3    d3s  0 dc 0
bd4    d4s  0 v = v(vddd)

* ---- hold switches, opened at 0.2 us ----
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vhold  hold 0 pwl(0 {hold} 200n {hold} 201n 0)
bhi    ctlhi 0 v = {hi}*v(hold)
blo    ctllo 0 v = {lo}*v(hold)
bdead  ctldead 0 v = {dead}*v(hold)
shi1p  xip.xlad.n1p vdd ctlhi 0 hold
shi1n  xip.xlad.n1n vdd ctlhi 0 hold
shi2p  xip.xlad.n2p vdd ctlhi 0 hold
shi2n  xip.xlad.n2n vdd ctlhi 0 hold
shi3p  outp         vdd ctlhi 0 hold
shi3n  outn         vdd ctlhi 0 hold
slo1p  xip.xlad.n1p 0   ctllo 0 hold
slo1n  xip.xlad.n1n 0   ctllo 0 hold
slo2p  xip.xlad.n2p 0   ctllo 0 hold
slo2n  xip.xlad.n2n 0   ctllo 0 hold
slo3p  outp         0   ctllo 0 hold
slo3n  outn         0   ctllo 0 hold
* reference at zero current: nMOS gates at vss, pMOS gates at vdd
sdeadn xip.xdac.vn  0   ctldead 0 hold
sdeadc xip.xdac.vc  0   ctldead 0 hold
sdeadp xip.xdac.vp  vdd ctldead 0 hold

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xip.xlad.n1p) v(xip.xlad.n1n) v(xip.xlad.n2p) v(xip.xlad.n2n) v(outp) v(outn) v(vcm) v(xip.vb) v(vdd)

* ramp10u
tran 10n 80u 0 50n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_ramp10u.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd)

* railhi
alterparam full=1
alterparam tramp=1n
alterparam hold=1
alterparam hi=1
reset
tran 10n 60u 0 50n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_railhi.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd)

* raillo
alterparam hi=0
alterparam lo=1
reset
tran 10n 60u 0 50n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_raillo.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd)

* refdead
alterparam lo=0
alterparam dead=1
reset
tran 10n 60u 0 50n
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_refdead.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd)

* ramp10m
alterparam dead=0
alterparam hold=0
alterparam full=0
alterparam tramp=10m
reset
tran 1u 10.06m 0 2u
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata startup_ramp10m.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd)
.endc
.end
