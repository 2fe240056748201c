Waitra slowramp: settle and lock in tracking mode after a 10 ms supply ramp, the reference started by its start-up circuit alone
* ------------------------------------------------------------------------------------------------
* slowramp.sp: start-up of the filter from a slow supply ramp
* ------------------------------------------------------------------------------------------------
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp

* ------------------------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------------------------
* A line card's 10 ms ramp couples only about 0.1 nA into the reference through its gate lines,
* so the reference must be started by its start-up circuit. vddd is up before vdd: latches
* flipping mid-ramp stopped the solver even in backward Euler at ss_cold.
vdd    vdd    0  pwl(0 0 10m {vdd})
vddd   vddd   0  dc {vddd}
vsig   sig    0  dc 0

* ---- code 16, tracking ----
vd0    d0s    0  dc 0
vd1    d1s    0  dc 0
vd2    d2s    0  dc 0
vd3    d3s    0  dc 0
bd4    d4s    0  v = v(vddd)
vtrack tracks 0  dc {vddd}

* 1 TOhm from every node to ground: without it the ramp stopped with 'timestep too small' at node
* ibias near vdd = 1.6 V at ff_hot, where the startup deck's hold switches (1 TOhm when open) had
* carried the same case through
.option method=gear reltol=1e-4 rshunt=1e12

* ------------------------------------------------------------------------------------------------
* One case, judged from the end of the ramp
* ------------------------------------------------------------------------------------------------
* The record ends with the lock nodes of the tune cell, read at its end
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xip.xlad.n1p) v(xip.xlad.n1n) v(xip.xlad.n2p) v(xip.xlad.n2n) v(outp) v(outn) v(vcm) v(xip.vb) v(vdd)
save v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)

* The node common modes oscillate while vdd passes about 1.3 to 2.15 V, which holds the solver
* at nanosecond steps for milliseconds. reltol 1e-3 stopped it with 'timestep too small' at four
* corners, and backward Euler carries it through the latch flips.
option maxord=1
tran 1u 10.1m 0 20u
let cm1 = (v(xip.xlad.n1p)+v(xip.xlad.n1n))/2
let cm2 = (v(xip.xlad.n2p)+v(xip.xlad.n2n))/2
let cm3 = (v(outp)+v(outn))/2
wrdata slowramp_ramp10m.dat cm1 cm2 cm3 v(vcm) v(xip.vb) v(vdd) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)
.endc
.end
