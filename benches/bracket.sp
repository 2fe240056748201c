Waitra bracket: corner frequency at codes 0 and 31, untrimmed, in both modes
* ------------------------------------------------------------------------------------------------
* bracket.sp: corner frequency at codes 0 and 31, tracking mode, then direct mode
* ------------------------------------------------------------------------------------------------
* Tracking mode takes the code through the tune cell's level shifters to its resistor string,
* direct mode through the dac's to its tap; each path brackets 1.5 MHz on its own.
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp

* ---- starting point of the operating point ----
* Newton misses the whole filter's operating point at ss_cold from its default start; a start
* with every ladder node at the design vcm lets gmin stepping find it. The state reached is
* still checked before any figure is printed.
.nodeset v(xip.xlad.n1p)=1.0 v(xip.xlad.n1n)=1.0 v(xip.xlad.n2p)=1.0 v(xip.xlad.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
* tracking mode: o1 beside eax and vb mid-range keep Newton off the state with the master's level
* shift collapsed, as in the trim bench
.nodeset v(xip.xtune.o1)=1.5 v(xip.vb)=0.46 v(xip.vbin)=0.46 v(xip.xtune.vint)=0.46

* ---- supplies and stimulus ----
.param b0=0 b1=0 b2=0 b3=0 b4=0 trk=1
vdd    vdd  0 {vdd}
vddd   vddd 0 {vddd}
vsig   sig  0 dc 0 ac 1
vd0    d0s  0 {b0*vddd}
vd1    d1s  0 {b1*vddd}
vd2    d2s  0 {b2*vddd}
vd3    d3s  0 {b3*vddd}
vd4    d4s  0 {b4*vddd}
vtrack tracks 0 {trk*vddd}

.control
set num_threads=1
* The transient fallback of the operating point runs 200 us, not ngspice's 10 us: the cmfb's slow
* integrator needs about 20 us to cross its range, and a 10 us run left a mismatch sample with node 2
* 1.2 V above vcm. 1 TOhm from every node to ground (3.3 pA at vdd) lets that fallback through
* at ss_cold, code 31, where it had stopped with a time step too small at an rppd node of the ota
optran 1 1 1 100n 200u 0
option rshunt=1e12

* code 0
ac dec 40 10k 20meg
let hdb = db(v(outp)-v(outn))
meas ac pass0 find hdb at=10k
let rel = hdb - pass0
meas ac fc0 when rel=-3 fall=1
let fc0_mhz = fc0/1e6
print fc0_mhz

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
optran 1 1 1 100n 200u 0
option rshunt=1e12
ac dec 40 10k 20meg
let hdb = db(v(outp)-v(outn))
meas ac pass31 find hdb at=10k
let rel = hdb - pass31
meas ac fc31 when rel=-3 fall=1
let fc31_mhz = fc31/1e6
print fc31_mhz

* direct mode, code 31, then code 0
alterparam trk=0
reset
optran 1 1 1 100n 200u 0
option rshunt=1e12
ac dec 40 10k 20meg
let hdb = db(v(outp)-v(outn))
meas ac pass31d find hdb at=10k
let rel = hdb - pass31d
meas ac fc31d when rel=-3 fall=1
let fc31_direct_mhz = fc31d/1e6
print fc31_direct_mhz

alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
optran 1 1 1 100n 200u 0
option rshunt=1e12
ac dec 40 10k 20meg
let hdb = db(v(outp)-v(outn))
meas ac pass0d find hdb at=10k
let rel = hdb - pass0d
meas ac fc0d when rel=-3 fall=1
let fc0_direct_mhz = fc0d/1e6
print fc0_direct_mhz
.endc
.end
