* ------------------------------------------------------------------------------------------------
* cmfb.sp: common-mode feedback for one integrating node
* ------------------------------------------------------------------------------------------------
.subckt cmfb outp outn vcm cmc ib vdd vss

* ------------------------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------------------------
* every pMOS tail is made of the vpt diode's 2.5/4 finger, about 1.45 uA each at tt
xib       ib      ib      vss     vss     sg13_hv_nmos w=10u   l=1u  ng=4  as=2.65p  ad=1.9p   ps=17.12u pd=11.52u
xleg      vpt     ib      vss     vss     sg13_hv_nmos w=2.5u  l=1u  ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
xptdiode  vpt     vpt     vdd     vdd     sg13_hv_pmos w=5u    l=4u  ng=2  as=1.7p   ad=0.95p  ps=11.36u pd=5.76u

* ------------------------------------------------------------------------------------------------
* Fast path: differential-difference pair into the cmc diode
* ------------------------------------------------------------------------------------------------
* outp and outn each against vcm; the vcm sides sum into the diode, the output sides are dumped.
xtailf1   tailf1  vpt     vdd     vdd     sg13_hv_pmos w=7.5u  l=4u  ng=3  as=1.8p   ad=1.8p   ps=11.44u pd=11.44u $ about 4.4 uA
xdegf1a1  tailf1  degf1am vss     rppd w=1u l=38.7u b=0
xdegf1a2  degf1am degf1a  vss     rppd w=1u l=38.7u b=0
xdegf1b1  tailf1  degf1bm vss     rppd w=1u l=38.7u b=0
xdegf1b2  degf1bm degf1b  vss     rppd w=1u l=38.7u b=0
xpf1a     vss     outp    degf1a  tailf1  sg13_hv_pmos w=4u    l=4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpf1b     cmc     vcm     degf1b  tailf1  sg13_hv_pmos w=4u    l=4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xtailf2   tailf2  vpt     vdd     vdd     sg13_hv_pmos w=7.5u  l=4u  ng=3  as=1.8p   ad=1.8p   ps=11.44u pd=11.44u
xdegf2a1  tailf2  degf2am vss     rppd w=1u l=38.7u b=0
xdegf2a2  degf2am degf2a  vss     rppd w=1u l=38.7u b=0
xdegf2b1  tailf2  degf2bm vss     rppd w=1u l=38.7u b=0
xdegf2b2  degf2bm degf2b  vss     rppd w=1u l=38.7u b=0
xpf2a     vss     outn    degf2a  tailf2  sg13_hv_pmos w=4u    l=4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpf2b     cmc     vcm     degf2b  tailf2  sg13_hv_pmos w=4u    l=4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xdiode    cmc     cmc     vss     vss     sg13_hv_nmos w=10u   l=2u  ng=1  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ 1.5 times smaller than an ota sink

* ------------------------------------------------------------------------------------------------
* Slow path: integrator on cint
* ------------------------------------------------------------------------------------------------
* The static error is the slow pairs' offset and not the fast path's gain.
xtails1a  tails1  vpt     tails1m  vdd     sg13_hv_pmos w=1u    l=10u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ about 0.12 uA, keeps int slow
xtails1b  tails1m vpt     vdd     vdd     sg13_hv_pmos w=1u    l=10u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xps1a     intmir  outp    tails1  tails1  sg13_hv_pmos w=4u    l=8u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xps1b     int     vcm     tails1  tails1  sg13_hv_pmos w=4u    l=8u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xtails2a  tails2  vpt     tails2m  vdd     sg13_hv_pmos w=1u    l=10u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xtails2b  tails2m vpt     vdd     vdd     sg13_hv_pmos w=1u    l=10u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xps2a     intmir  outn    tails2  tails2  sg13_hv_pmos w=4u    l=8u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xps2b     int     vcm     tails2  tails2  sg13_hv_pmos w=4u    l=8u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xintmird  intmir  intmir  vss     vss     sg13_hv_nmos w=2u    l=8u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xintmiro  int     intmir  vss     vss     sg13_hv_nmos w=2u    l=8u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xcint     int     vss     cap_cmim w=31.62u l=31.62u

* ------------------------------------------------------------------------------------------------
* Trim pair: int steers a 35 uA tail into or away from the diode
* ------------------------------------------------------------------------------------------------
* The fixed sink takes the fast path's standing current and more, so the diode current runs from
* zero (every ota sink off) to about 33 uA. A low node pulls int down and a high node lifts it,
* so int never has to rise above a node that is held low. With the opposite sense int stops one
* Vsg above such a node, the diode stays on, and a node loaded toward the low end of the range
* was held near ground.
xtailt    tailt   vpt     vdd     vdd     sg13_hv_pmos w=60u   l=4u  ng=24 as=12.15p ad=11.4p  ps=74.72u pd=69.12u $ about 35 uA
xdegta    tailt   degta   vss     rppd w=1u l=46u b=0
xdegtb    tailt   degtb   vss     rppd w=1u l=46u b=0
xpta      cmc     vcm     degta   tailt   sg13_hv_pmos w=20u   l=2u  ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
xptb      vss     int     degtb   tailt   sg13_hv_pmos w=20u   l=2u  ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
xsink     cmc     ib      vss     vss     sg13_hv_nmos w=10u   l=1u  ng=4  as=2.65p  ad=1.9p   ps=17.12u pd=11.52u $ 10 uA

.ends cmfb
