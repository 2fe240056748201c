* ------------------------------------------------------------------------------------------------
* ota.sp: cross-coupled quad transconductor, gm set by vb
* ------------------------------------------------------------------------------------------------
.subckt ota inp inn outp outn vb cmc ib vdd vss

* ------------------------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------------------------
* The tail and the fold leg are made of the ib diode's 5/2 finger. The output branch carries the
* small difference of the fold current and half the tail, so the two must scale from one device.
xib       ib     ib     vss    vss    sg13_hv_nmos w=20u   l=2u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xtail     tail   ib     vss    vss    sg13_hv_nmos w=240u  l=2u ng=48 as=47.0p  ad=45.6p  ps=268.12u pd=258.24u $ 120 uA, sets the quad current

* legs to the pMOS bias diodes
xlegps    psleg  ib     vss    vss    sg13_hv_nmos w=20u   l=2u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u  $ a whole copy of the ib diode, 10 uA
xcasps    vps    vcn    psleg  vss    sg13_hv_nmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u  $ fixes the leg's vds, so the source current does not follow vdd
xlegpf    vpf    ib     vss    vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xlegcp    vcp    ib     vss    vss    sg13_hv_nmos w=5u    l=4u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* follower source bias (5/8 units at 2.5 uA)
xpfbias   vpf    vpf    vdd    vdd    sg13_hv_pmos w=5u    l=8u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* nMOS cascode bias
xcnfeed   vcn    vpf    vdd    vdd    sg13_hv_pmos w=2.5u  l=8u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xcndiode  vcn    vcn    vss    vss    sg13_hv_nmos w=0.5u  l=8u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   $ long and narrow, so vcn sits about 0.3 V above the cascode's vgs

* fold sources' diode, 4 of their fingers with 8.5 times their resistor
xpsdeg1   vdd    psdeg1 vss    rppd w=1u l=38.25u b=0
xpsdeg2   psdeg1 psdeg2 vss    rppd w=1u l=38.25u b=0
xpsdeg3   psdeg2 psdeg  vss    rppd w=1u l=38.25u b=0
xpsdiode  vps    vps    psdeg  psdeg  sg13_hv_pmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u

* pMOS cascode bias
xcpdiode  vcp    vcp    vdd    vdd    sg13_hv_pmos w=0.5u  l=10u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   $ long and narrow, its overdrive stands for the fold source's drop and vsd

* ------------------------------------------------------------------------------------------------
* Input followers and level shift
* ------------------------------------------------------------------------------------------------
* The follower drives the high gate; the shift current pulls the low gate Vo = I R' below it.
* Noise of the shift then lands on the low pair, whose gm is the smaller one. The low gate lags
* the high gate by R' C_low, and the low pair's current is subtracted, so G leads by gm_low / G
* times that lag, which grows as vb falls. R' is therefore 25 kOhm with twice the shift current.
* Each follower is fed by ota_shift with 1.75 times its string's shift current, so it runs at
* 0.75 times the shift current: its gm and lag follow vb, which at a held G rises with
* temperature, and its falling lag at high vb offsets the falling lead of the low gate.
xfollowp  vss    inp    highp  highp  sg13_hv_pmos w=40u   l=2u ng=2  as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u  $ well at its source; wide, so its lag on the high gate is small
xshiftp1  highp  shiftp1 vss    rppd w=1u l=24.43u b=0
xshiftp2  shiftp1 shiftp2 vss    rppd w=1u l=24.43u b=0
xshiftp3  shiftp2 shiftp3 vss    rppd w=1u l=24.43u b=0
xshiftp4  shiftp3 lowp   vss    rppd w=1u l=24.43u b=0

xfollown  vss    inn    highn  highn  sg13_hv_pmos w=40u   l=2u ng=2  as=13.6p  ad=7.6p   ps=81.36u  pd=40.76u
xshiftn1  highn  shiftn1 vss    rppd w=1u l=24.43u b=0
xshiftn2  shiftn1 shiftn2 vss    rppd w=1u l=24.43u b=0
xshiftn3  shiftn2 shiftn3 vss    rppd w=1u l=24.43u b=0
xshiftn4  shiftn3 lown   vss    rppd w=1u l=24.43u b=0

* ------------------------------------------------------------------------------------------------
* Cross-coupled quad
* ------------------------------------------------------------------------------------------------
* M1 to M4 are two 3/2 fingers each. Narrower devices need a larger Vo, and the low pair then
* turns off below code 31.
xm1a      foldp  lowp   tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm1b      foldp  lowp   tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm2a      foldn  lown   tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm2b      foldn  lown   tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm3a      foldn  highp  tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm3b      foldn  highp  tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm4a      foldp  highn  tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm4b      foldp  highn  tail   vss    sg13_hv_nmos w=3u    l=2u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u

* ------------------------------------------------------------------------------------------------
* Folded output with wide-swing cascodes
* ------------------------------------------------------------------------------------------------
* Each source carries half the tail plus about 20 uA for its output branch, with 0.3 V across
* its resistor. Sources and tail were cut from 34 and 52 units to 32 and 48 to pay for the feed.
xdegp     vdd    degp   vss    rppd w=1u l=14.34u b=0
xsrcp     foldp  vps    degp   degp   sg13_hv_pmos w=160u  l=1u ng=32 as=31.8p  ad=30.4p  ps=182.16u pd=172.16u $ 32 units of the bias diode's finger
xpcasp    outp   vcp    foldp  foldp  sg13_hv_pmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xncasp    outp   vcn    casp   vss    sg13_hv_nmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xoutsinkp casp   cmc    vss    vss    sg13_hv_nmos w=15u   l=2u ng=3  as=3.6p   ad=3.6p   ps=21.44u  pd=21.44u  $ vdsat below 0.25 V, L = 2 for flicker

xdegn     vdd    degn   vss    rppd w=1u l=14.34u b=0
xsrcn     foldn  vps    degn   degn   sg13_hv_pmos w=160u  l=1u ng=32 as=31.8p  ad=30.4p  ps=182.16u pd=172.16u
xpcasn    outn   vcp    foldn  foldn  sg13_hv_pmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xncasn    outn   vcn    casn   vss    sg13_hv_nmos w=20u   l=1u ng=4  as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
xoutsinkn casn   cmc    vss    vss    sg13_hv_nmos w=15u   l=2u ng=3  as=3.6p   ad=3.6p   ps=21.44u  pd=21.44u

* ------------------------------------------------------------------------------------------------
* Shift current from vb
* ------------------------------------------------------------------------------------------------
xshift    vb     ref    ref    lowp   lown   highp  highn  ib     vpf    vdd    vss    ota_shift

.ends ota

* ------------------------------------------------------------------------------------------------
* Shift-current loop
* ------------------------------------------------------------------------------------------------
* The loop holds ref at vb across R_ref = 20 unit segments, and the shift sinks copy it eight
* times with R_vi = 5 half segments each, so Vo = vb R' / R_vi and vb sees one gate only. The ota
* ties sense to ref; a testbench drives sense alone to break the loop.
.subckt ota_shift vb sense ref lowp lown feedp feedn ib vpf vdd vss

* amplifier tail from ib
xlegamp   amptail ib     vss    vss    sg13_hv_nmos w=1.25u l=4u ng=1  as=0.425p ad=0.425p ps=3.18u   pd=3.18u   $ about 0.3 uA, keeps the shift amplifier slow

* shift sinks
xsinkp    lowp   shiftgate shiftp vss    sg13_hv_nmos w=40u   l=2u ng=8  as=9.1p   ad=7.6p   ps=53.64u  pd=43.04u  $ eight copies of the reference diode
xsinkdegp1 shiftp sinkdegp1 vss    rppd w=1u l=24.43u b=0
xsinkdegp2 sinkdegp1 sinkdegp2 vss    rppd w=1u l=24.43u b=0
xsinkdegp3 sinkdegp2 sinkdegp3 vss    rppd w=1u l=24.43u b=0
xsinkdegp4 sinkdegp3 sinkdegp4 vss    rppd w=1u l=24.43u b=0
xsinkdegp5 sinkdegp4 vss    vss    rppd w=1u l=24.43u b=0
xsinkn    lown   shiftgate shiftn vss    sg13_hv_nmos w=40u   l=2u ng=8  as=9.1p   ad=7.6p   ps=53.64u  pd=43.04u
xsinkdegn1 shiftn sinkdegn1 vss    rppd w=1u l=24.43u b=0
xsinkdegn2 sinkdegn1 sinkdegn2 vss    rppd w=1u l=24.43u b=0
xsinkdegn3 sinkdegn2 sinkdegn3 vss    rppd w=1u l=24.43u b=0
xsinkdegn4 sinkdegn3 sinkdegn4 vss    rppd w=1u l=24.43u b=0
xsinkdegn5 sinkdegn4 vss    vss    rppd w=1u l=24.43u b=0

* follower feeds, 14 times the width of the reference branch's source against the sinks' 8
* copies: each gives its follower 1.75 times the shift current that its string draws. The
* amplifier's noise moves both feeds alike, a common mode.
xfeedp    feedp  ampout vdd    vdd    sg13_hv_pmos w=70u   l=8u ng=7  as=15.2p  ad=13.6p  ps=90.96u  pd=72.0u   $ long for low noise and flicker; 10 um fingers keep the row short
xfeedn    feedn  ampout vdd    vdd    sg13_hv_pmos w=70u   l=8u ng=7  as=15.2p  ad=13.6p  ps=90.96u  pd=72.0u

* amplifier
xampfeeda vbcopy vpf    vdd    vdd    sg13_hv_pmos w=2.5u  l=8u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xampfeedb refcopy vpf    vdd    vdd    sg13_hv_pmos w=2.5u  l=8u ng=1  as=0.85p  ad=0.85p  ps=5.68u   pd=5.68u
xampfola  vss    vb     vbcopy vbcopy sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  $ lifts vb into the nMOS pair's range
xampfolb  vss    sense  refcopy refcopy sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampa     ampout vbcopy amptail vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampb     ampmir refcopy amptail vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampmira  ampout ampmir vdd    vdd    sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xampmirb  ampmir ampmir vdd    vdd    sg13_hv_pmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* reference branch
xrefsrc   shiftgate ampout vdd    vdd    sg13_hv_pmos w=5u    l=8u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  $ one finger of a feed
xrefdiode shiftgate shiftgate ref    vss    sg13_hv_nmos w=5u    l=2u ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  $ one finger of a shift sink, so R_ref is 4 R_vi
xrefres1  ref    refres1 vss    rppd w=1u l=48.86u b=0
xrefres2  refres1 refres2 vss    rppd w=1u l=48.86u b=0
xrefres3  refres2 refres3 vss    rppd w=1u l=48.86u b=0
xrefres4  refres3 refres4 vss    rppd w=1u l=48.86u b=0
xrefres5  refres4 refres5 vss    rppd w=1u l=48.86u b=0
xrefres6  refres5 refres6 vss    rppd w=1u l=48.86u b=0
xrefres7  refres6 refres7 vss    rppd w=1u l=48.86u b=0
xrefres8  refres7 refres8 vss    rppd w=1u l=48.86u b=0
xrefres9  refres8 refres9 vss    rppd w=1u l=48.86u b=0
xrefres10 refres9 refres10 vss    rppd w=1u l=48.86u b=0
xrefres11 refres10 refres11 vss    rppd w=1u l=48.86u b=0
xrefres12 refres11 refres12 vss    rppd w=1u l=48.86u b=0
xrefres13 refres12 refres13 vss    rppd w=1u l=48.86u b=0
xrefres14 refres13 refres14 vss    rppd w=1u l=48.86u b=0
xrefres15 refres14 refres15 vss    rppd w=1u l=48.86u b=0
xrefres16 refres15 refres16 vss    rppd w=1u l=48.86u b=0
xrefres17 refres16 refres17 vss    rppd w=1u l=48.86u b=0
xrefres18 refres17 refres18 vss    rppd w=1u l=48.86u b=0
xrefres19 refres18 refres19 vss    rppd w=1u l=48.86u b=0
xrefres20 refres19 vss    vss    rppd w=1u l=48.86u b=0

* Loop compensation: the zero cancels the pole at ref. The resistor sets the loop gain above
* the zero, so it is kept small (and the capacitor large) to hold the crossover below 5 MHz.
xzero1    ampout zero1  vss    rppd w=1u l=48.5u b=0
xzero2    zero1  zero2  vss    rppd w=1u l=48.5u b=0
xzero3    zero2  ampzero vss    rppd w=1u l=48.5u b=0
xcomp     ampzero vdd   cap_cmim w=36.51u l=36.51u $ 2 pF

.ends ota_shift
