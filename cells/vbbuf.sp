* ------------------------------------------------------------------------------------------------
* vbbuf.sp: two-stage Miller buffer driving vb
* ------------------------------------------------------------------------------------------------
.subckt vbbuf in fb out ib vdd vss

* ------------------------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------------------------
xmb0   ib     ib     vss    vss    sg13_hv_nmos w=5u   l=2u        as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xmb1   pb     ib     vss    vss    sg13_hv_nmos w=5u   l=2u        as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u
xmp0   pb     pb     vdd    vdd    sg13_hv_pmos w=10u  l=4u        as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  $ unit of the tail and the output source

* ------------------------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------------------------
* in drives the side that feeds the second stage, so in is the non-inverting input and fb the
* inverting one
xmpt   tail   pb     vdd    vdd    sg13_hv_pmos w=20u  l=4u  ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u  $ two units, 20 uA
xmpi   o1     in     tail   vdd    sg13_hv_pmos w=80u  l=2u  ng=8  as=18.2p  ad=15.2p  ps=103.64u pd=83.04u  $ 160 um2 a side, 0.5 mV sigma
xmpf   o0     fb     tail   vdd    sg13_hv_pmos w=80u  l=2u  ng=8  as=18.2p  ad=15.2p  ps=103.64u pd=83.04u
xmn3   o0     o0     vss    vss    sg13_hv_nmos w=20u  l=8u  ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u  $ long mirror, 0.4 mV sigma at the input
xmn4   o1     o0     vss    vss    sg13_hv_nmos w=20u  l=8u  ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u

* ------------------------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------------------------
xmn6   out    o1     vss    vss    sg13_hv_nmos w=30u  l=1u  ng=3  as=7.2p   ad=7.2p   ps=41.44u  pd=41.44u  $ about 0.4 mS, output pole far above unity gain
xmp7   out    pb     vdd    vdd    sg13_hv_pmos w=30u  l=4u  ng=3  as=7.2p   ad=7.2p   ps=41.44u  pd=41.44u  $ three units, 30 uA; cut from six to pay for the tune cell

* ------------------------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------------------------
* The zero resistor is above 1/gm of the output device, so the zero lies in the left half plane
* (near 13 MHz at tt) and adds phase at the 1.9 MHz crossover.
xcc    cz     out    cap_cmim w=81.6u l=81.6u                                                       $ 10 pF
xrz    o1     cz     vss    rppd w=1u l=11.4u b=0                                                   $ about 3 kOhm

.ends vbbuf
