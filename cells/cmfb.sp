* ------------------------------------------------------------------------------------------------
* cmfb.sp: common-mode feedback for one integrating node
* ------------------------------------------------------------------------------------------------
.subckt cmfb outp outn vcm cmc ib vdd vss

* ------------------------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------------------------
xib       ib     ib     vss    vss    sg13_hv_nmos w=10u   l=1u  ng=4 as=2.65p  ad=1.9p   ps=17.12u pd=11.52u
xleg      vpt    ib     vss    vss    sg13_hv_nmos w=2.5u  l=1u  ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
xptdiode  vpt    vpt    vdd    vdd    sg13_hv_pmos w=5u    l=4u  ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------------------------
* Fast path: differential-difference pair into the cmc diode
* ------------------------------------------------------------------------------------------------
* outp and outn each against vcm; the vcm sides sum into the diode, the output sides are dumped.
* The diode current also holds a fixed part, so the pairs stay small and the loop slow.
xtailf1   tailf1 vpt    vdd    vdd    sg13_hv_pmos w=7u    l=4u  ng=1 as=2.38p  ad=2.38p  ps=14.68u pd=14.68u $ about 4 uA
xdegf1a   tailf1 degf1a vss    rppd w=1u l=77.4u b=0
xdegf1b   tailf1 degf1b vss    rppd w=1u l=77.4u b=0
xpf1a     vss    outp   degf1a tailf1 sg13_hv_pmos w=4u    l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpf1b     cmc    vcm    degf1b tailf1 sg13_hv_pmos w=4u    l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xtailf2   tailf2 vpt    vdd    vdd    sg13_hv_pmos w=7u    l=4u  ng=1 as=2.38p  ad=2.38p  ps=14.68u pd=14.68u
xdegf2a   tailf2 degf2a vss    rppd w=1u l=77.4u b=0
xdegf2b   tailf2 degf2b vss    rppd w=1u l=77.4u b=0
xpf2a     vss    outn   degf2a tailf2 sg13_hv_pmos w=4u    l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpf2b     cmc    vcm    degf2b tailf2 sg13_hv_pmos w=4u    l=4u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xfixed    cmc    vpt    vdd    vdd    sg13_hv_pmos w=20u   l=4u  ng=1 as=6.8p   ad=6.8p   ps=40.68u pd=40.68u $ about 11 uA
xdiode    cmc    cmc    vss    vss    sg13_hv_nmos w=10u   l=2u  ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ 1.5 times smaller than an ota sink

* ------------------------------------------------------------------------------------------------
* Slow path: integrator that trims the diode current
* ------------------------------------------------------------------------------------------------
* A second, small pair of pairs integrates the common-mode error on cint and steals current from
* the diode, so the static error is the slow pairs' offset and not the fast path's gain.
xtails1   tails1 vpt    vdd    vdd    sg13_hv_pmos w=1u    l=10u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ about 0.3 uA
xps1a     int    outp   tails1 tails1 sg13_hv_pmos w=4u    l=8u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xps1b     intmir vcm    tails1 tails1 sg13_hv_pmos w=4u    l=8u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xtails2   tails2 vpt    vdd    vdd    sg13_hv_pmos w=1u    l=10u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xps2a     int    outn   tails2 tails2 sg13_hv_pmos w=4u    l=8u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xps2b     intmir vcm    tails2 tails2 sg13_hv_pmos w=4u    l=8u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xintmird  intmir intmir vss    vss    sg13_hv_nmos w=2u    l=8u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xintmiro  int    intmir vss    vss    sg13_hv_nmos w=2u    l=8u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xcint     int    vss    cap_cmim w=31.62u l=31.62u

xtrim     cmc    int    trimdeg vss   sg13_hv_nmos w=2u    l=2u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xtrimdeg  trimdeg vss   vss    rppd w=1u l=387.9u b=0

.ends cmfb
