* ------------------------------------------------------------------------------------------------
* ota.sp: cross-coupled quad transconductor, gm set by vb
* ------------------------------------------------------------------------------------------------
.subckt ota inp inn outp outn vb cmc ib vdd vss

* ------------------------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------------------------
* ib diode and quad tail, 2.5 um fingers so the tail is a plain ratio of ib
xib       ib     ib     vss    vss    sg13_hv_nmos w=10u   l=1u ng=4  as=2.65p  ad=1.9p   ps=17.12u  pd=11.52u
xtail     tail   ib     vss    vss    sg13_hv_nmos w=100u  l=1u ng=40 as=19.75p ad=19p    ps=120.8u  pd=115.2u  $ 100 uA, sets the quad current

* legs to the pMOS bias diodes
xlegps    psleg  ib     vss    vss    sg13_hv_nmos w=2.5u  l=1u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xcasps    vps    vcn    psleg  vss    sg13_hv_nmos w=2.5u  l=1u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u   $ fixes the leg's vds, so the source current does not follow vdd
xlegpf    vpf    ib     vss    vss    sg13_hv_nmos w=2.5u  l=1u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xlegcp    vcp    ib     vss    vss    sg13_hv_nmos w=2.5u  l=2u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u   $ about 1.4 uA

* follower source bias (5/8 units at about 2.9 uA)
xpfbias   vpf    vpf    vdd    vdd    sg13_hv_pmos w=5u    l=8u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* nMOS cascode bias
xcnfeed   vcn    vpf    vdd    vdd    sg13_hv_pmos w=2.5u  l=8u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xcndiode  vcn    vcn    vss    vss    sg13_hv_nmos w=0.5u  l=8u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   $ long and narrow, so vcn sits about 0.3 V above the cascode's vgs

* degenerated diode for the output sources, one unit with 29 times the source resistor
xpsdeg    vdd    psdeg  vss    rppd w=1u l=900.3u b=0
xpsdiode  vps    vps    psdeg  psdeg  sg13_hv_pmos w=5u    l=1u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* pMOS cascode bias, the resistor drop stands for the source's own drop and vsd
xcpdeg    vdd    cpdeg  vss    rppd w=1u l=2950u b=0
xcpdiode  vcp    vcp    cpdeg  cpdeg  sg13_hv_pmos w=1.25u l=1u ng=1  as=0.425p ad=0.425p ps=3.18u   pd=3.18u

* ------------------------------------------------------------------------------------------------
* Input followers and level shift
* ------------------------------------------------------------------------------------------------
* The follower drives the high gate; the shift current pulls the low gate Vo = I R' below it.
* Noise of the shift then lands on the low pair, whose gm is the smaller one.
xsourcep  highp  vpf    vdd    vdd    sg13_hv_pmos w=35u   l=8u ng=7  as=7.4p   ad=7.4p   ps=42.96u  pd=42.96u  $ 20 uA, long for low noise
xfollowp  vss    inp    highp  highp  sg13_hv_pmos w=20u   l=2u ng=1  as=6.8p   ad=6.8p   ps=40.68u  pd=40.68u  $ well at its source, gain near 1
xshiftp   highp  lowp   vss    rppd w=1u l=129.4u b=0

xsourcen  highn  vpf    vdd    vdd    sg13_hv_pmos w=35u   l=8u ng=7  as=7.4p   ad=7.4p   ps=42.96u  pd=42.96u
xfollown  vss    inn    highn  highn  sg13_hv_pmos w=20u   l=2u ng=1  as=6.8p   ad=6.8p   ps=40.68u  pd=40.68u
xshiftn   highn  lown   vss    rppd w=1u l=129.4u b=0

* ------------------------------------------------------------------------------------------------
* Cross-coupled quad
* ------------------------------------------------------------------------------------------------
* M1 to M4 are two 5/2 fingers each: one finger per device would need Vo near 0.45 V, and the
* low pair then turns off above vb = 0.65 V at ff_cold.
xm1a      foldp  lowp   tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xm1b      foldp  lowp   tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xm2a      foldn  lown   tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xm2b      foldn  lown   tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xm3a      foldn  highp  tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xm3b      foldn  highp  tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xm4a      foldp  highn  tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xm4b      foldp  highn  tail   vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* ------------------------------------------------------------------------------------------------
* Folded output with wide-swing cascodes
* ------------------------------------------------------------------------------------------------
* Each source carries half the tail plus about 20 uA for its output branch.
xdegp     vdd    degp   vss    rppd w=1u l=30.8u b=0
xsrcp     foldp  vps    degp   degp   sg13_hv_pmos w=145u  l=1u ng=29 as=28.3p  ad=28.3p  ps=161.32u pd=161.32u $ 29 units of the bias diode
xpcasp    outp   vcp    foldp  foldp  sg13_hv_pmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xncasp    outp   vcn    casp   vss    sg13_hv_nmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xoutsinkp casp   cmc    vss    vss    sg13_hv_nmos w=15u   l=2u ng=3  as=3.6p   ad=3.6p   ps=21.44u  pd=21.44u  $ vdsat below 0.25 V, L = 2 for flicker

xdegn     vdd    degn   vss    rppd w=1u l=30.8u b=0
xsrcn     foldn  vps    degn   degn   sg13_hv_pmos w=145u  l=1u ng=29 as=28.3p  ad=28.3p  ps=161.32u pd=161.32u
xpcasn    outn   vcp    foldn  foldn  sg13_hv_pmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xncasn    outn   vcn    casn   vss    sg13_hv_nmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xoutsinkn casn   cmc    vss    vss    sg13_hv_nmos w=15u   l=2u ng=3  as=3.6p   ad=3.6p   ps=21.44u  pd=21.44u

* ------------------------------------------------------------------------------------------------
* Shift current from vb
* ------------------------------------------------------------------------------------------------
xshift    vb     ref    ref    lowp   lown   ib     vpf    vdd    vss    ota_shift

.ends ota

* ------------------------------------------------------------------------------------------------
* Shift-current loop
* ------------------------------------------------------------------------------------------------
* The loop holds ref at vb across eight R_vi, and the shift sinks copy it with one R_vi each,
* so Vo = vb R' / R_vi and vb sees one gate only. The ota ties sense to ref; a testbench drives
* sense alone to break the loop.
.subckt ota_shift vb sense ref lowp lown ib vpf vdd vss

* amplifier tail from ib
xlegamp   amptail ib    vss    vss    sg13_hv_nmos w=1.25u l=4u ng=1  as=0.425p ad=0.425p ps=3.18u   pd=3.18u   $ about 0.3 uA, keeps the shift amplifier slow

* shift sinks
xsinkp    lowp   shiftgate shiftp vss sg13_hv_nmos w=5u  l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xsinkdegp shiftp vss    vss    rppd w=1u l=244.3u b=0
xsinkn    lown   shiftgate shiftn vss sg13_hv_nmos w=5u  l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xsinkdegn shiftn vss    vss    rppd w=1u l=244.3u b=0

* amplifier
xampfeeda vbcopy vpf    vdd    vdd    sg13_hv_pmos w=2.5u  l=8u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xampfeedb refcopy vpf   vdd    vdd    sg13_hv_pmos w=2.5u  l=8u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xampfola  vss    vb     vbcopy vbcopy sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  $ lifts vb into the nMOS pair's range
xampfolb  vss    sense  refcopy refcopy sg13_hv_pmos w=5u  l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampa     ampout vbcopy amptail vss   sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampb     ampmir refcopy amptail vss  sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampmira  ampout ampmir vdd    vdd    sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampmirb  ampmir ampmir vdd    vdd    sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* reference branch
xrefsrc   shiftgate ampout vdd vdd    sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xrefdiode shiftgate shiftgate ref vss sg13_hv_nmos w=0.625u l=2u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u $ one eighth of a shift sink
xrefres   ref    vss    vss    rppd w=1u l=1956.3u b=0

* Loop compensation: the zero cancels the pole at ref. The resistor sets the loop gain above
* the zero, so it is kept small (and the capacitor large) to hold the crossover below 5 MHz.
xzero     ampout ampzero vss   rppd w=1u l=291u b=0
xcomp     ampzero vdd   cap_cmim w=36.51u l=36.51u $ 2 pF

.ends ota_shift
