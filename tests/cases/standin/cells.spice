* ------------------------------------------------------------------------------------------------
* cells.spice: ideal leaf cells of the filter stand-in
* ------------------------------------------------------------------------------------------------
* Test input only. Ideal elements stand in for the transistor cells so that the benches and the
* trim can be checked against closed-form answers. The bias, dac, tune and vbbuf stand-ins have
* the ports of the leaf cells, so the lock bench runs on them as well.

.param standin_vb16 = {0.3632 * pwr(1.68, 16 / 31)}

* ---- transconductor: i(out) = gm(vb) v(inp, inn), gm = 60 uS at vb(16) = 0.4747 V ----
.subckt standin_gm inp inn out vb
bgm 0 out i = 60u * v(vb) / {standin_vb16} * v(inp, inn)
.ends standin_gm

* ---- bias: 50 kOhm at ibias, vcm at 1.0 V through 1 kOhm, outputs held by 1 TOhm ----
.subckt bias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd vss
rbias ibias vss 50k
vref  ref   vss dc 1.0
rvcm  ref   vcm 1k
rsh1  ib1   vss 1e12
rsh2  ib2   vss 1e12
rsh3  ib3   vss 1e12
rsh4  ib4   vss 1e12
rsh5  ib5   vss 1e12
rsh6  ib6   vss 1e12
rsh7  ib7   vss 1e12
rsh8  ib8   vss 1e12
rsh9  ib9   vss 1e12
rsh10 ib10  vss 1e12
rsh11 ib11  vss 1e12
rsh12 ib12  vss 1e12
rsh13 ib13  vss 1e12
rsh14 ib14  vss 1e12
.ends bias

* ---- dac: code to vdac, geometric from 0.3632 V at code 0 to 0.6102 V at code 31 ----
.subckt dac d0 d1 d2 d3 d4 vdac vp vdd vddd vss
bcode code vss v = (v(d0) > v(vddd) / 2 ? 1 : 0) + (v(d1) > v(vddd) / 2 ? 2 : 0)
+ + (v(d2) > v(vddd) / 2 ? 4 : 0) + (v(d3) > v(vddd) / 2 ? 8 : 0) + (v(d4) > v(vddd) / 2 ? 16 : 0)
bvdac vdac vss v = 0.3632 * pwr(1.68, v(code, vss) / 31)
rvp   vp   vss 1e12
.ends dac

* ---- tune: tracking mode follows the tune string's law 2.66^(1/31) about vb(16) ----
* The lock nodes read the header's current error (%, plus a slope in % per K from 27 C), with
* rload four sense units, the reference current (uA) and margins to the lower and upper bound (V).
* In tracking mode vb port's error against the law is integrated with a unity-gain frequency of
* standin_loop_fu and passed through two poles at standin_loop_fp into vbin, so the loop broken at
* vb has T = (fu / jf) / (1 + jf / fp)^2. In direct mode the integrator bleeds to 0 V.
.subckt tune d0 d1 d2 d3 d4 track vdac vp vbin vb vcm ibm ibc ibt vdd vddd vss
bcode code vss v = (v(d0) > v(vddd) / 2 ? 1 : 0) + (v(d1) > v(vddd) / 2 ? 2 : 0)
+ + (v(d2) > v(vddd) / 2 ? 4 : 0) + (v(d3) > v(vddd) / 2 ? 8 : 0) + (v(d4) > v(vddd) / 2 ? 16 : 0)
btarget target vss v = {standin_vb16} * pwr(2.66, (v(code, vss) - 16) / 31)
bint  vss   loop  i = v(track) > v(vddd) / 2 ? {6.283185307 * standin_loop_fu * 1p} * v(target, vb) : -1u * v(loop, vss)
cint  loop  vss   1p
bp1   p1a   vss   v = v(loop, vss)
rp1   p1a   p1    1k
cp1   p1    vss   {1 / (6.283185307 * 1k * standin_loop_fp)}
bp2   p2a   vss   v = v(p1, vss)
rp2   p2a   p2    1k
cp2   p2    vss   {1 / (6.283185307 * 1k * standin_loop_fp)}
bvbin vbin vss v = v(track) > v(vddd) / 2 ? v(p2, vss) : v(vdac, vss)
bdrop drop vss v = {standin_lock_reference} * 1e-6 * 25e3
berror error vss v = {standin_lock_error} + {standin_lock_slope} * (temper - 27)
bmop  mop   vss v = 1.2
bmon  mon   vss v = 1.2 - v(error, vss) / 100 * 4 * v(drop, vss)
brefn refnd vss v = 1.2 - v(drop, vss)
brefp refpd vss v = v(mon, vss) + v(drop, vss)
bvlo  vlo   vss v = 0.15
bvint vint  vss v = 0.15 + {standin_lock_low}
bvin2 vint2 vss v = 0.15 + {standin_lock_high}
bo1   o1    vss v = 1.5
* KLU sets a nodeset only where the matrix holds the node's diagonal
rsh1  drop  vss 1e12
rsh2  error vss 1e12
rsh3  mop   vss 1e12
rsh4  mon   vss 1e12
rsh5  refnd vss 1e12
rsh6  refpd vss 1e12
rsh7  vlo   vss 1e12
rsh8  vint  vss 1e12
rsh9  vint2 vss 1e12
rsh10 o1    vss 1e12
rsh11 vbin  vss 1e12
rsh12 loop  vss 1e12
.ends tune

* ---- vbbuf: ideal follower ----
.subckt vbbuf in fb out ib vdd vss
bout out vss v = v(in, vss)
rsh  out vss 1e12
.ends vbbuf
