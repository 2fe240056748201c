* ------------------------------------------------------------------------------------------------
* tune.sp: master ota locked to a resistor, sets vb in tracking mode
* ------------------------------------------------------------------------------------------------
.subckt tune d0 d1 d2 d3 d4 track vdac vp vbin vb vcm ibm ibc ibt vdd vddd vss

* ------------------------------------------------------------------------------------------------
* Level shifters, 1.2 V to 3.3 V, as in the dac
* ------------------------------------------------------------------------------------------------
xli0   n0   d0    vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni0   n0   d0    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt0   h0b  d0    vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc0   h0   n0   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt0   h0b  h0   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc0   h0   h0b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli1   n1   d1    vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni1   n1   d1    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt1   h1b  d1    vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc1   h1   n1   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt1   h1b  h1   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc1   h1   h1b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli2   n2   d2    vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2   n2   d2    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt2   h2b  d2    vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc2   h2   n2   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt2   h2b  h2   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc2   h2   h2b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli3   n3   d3    vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni3   n3   d3    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt3   h3b  d3    vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc3   h3   n3   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt3   h3b  h3   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc3   h3   h3b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli4   n4   d4    vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni4   n4   d4    vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt4   h4b  d4    vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc4   h4   n4   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt4   h4b  h4   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc4   h4   h4b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xlit   nt   track vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnit   nt   track vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntt   htb  track vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnct   ht   nt   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xptt   htb  ht   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpct   ht   htb  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------------------------
* Mode
* ------------------------------------------------------------------------------------------------
* track = 0 shunts the master's and this cell's bias currents, and the dac's tap drives the vb
* buffer. The master's shift amplifier then has no tail, so its output falls and its feeds turn
* hard on into the input followers. xinhn lifts vdn, and vdp through the string and the tap,
* toward vdd, which turns the followers off. The master's cmfb keeps its bias; xinhn stands in
* the netlist where its shunt stood, so every mismatch draw after it stays as it was
xoffm    ibm    htb   vss    vss    sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xinhn    vdn    ht    vdd    vdd    sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xofft    ibt    htb   vss    vss    sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmuxt    vbin   ht    vint   vss    sg13_hv_nmos w=5u   l=0.45u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xmuxd    vbin   htb   vdac   vss    sg13_hv_nmos w=5u   l=0.45u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------------------------
* Master
* ------------------------------------------------------------------------------------------------
* G Vd flows into mop; the reference current is taken from mop and returned into mon, so the
* differential voltage across rload is the current error times 100 kOhm. rload is four sense units,
* so the integrator's offset (about 0.4 mV sigma) reads as 0.05 % of the reference current
xmaster  vdp    vdn   mop    mon    vb     cmcm   ibm    vdd    vss    ota
xmastcm  mop    mon   vcm    cmcm   ibc    vdd    vss    cmfb
xrload1  mop    rl1   vss    rppd w=1u l=97.0u b=0                                             $ four units of 25 kOhm
xrload2  rl1    rl2   vss    rppd w=1u l=97.0u b=0
xrload3  rl2    rl3   vss    rppd w=1u l=97.0u b=0
xrload4  rl3    mon   vss    rppd w=1u l=97.0u b=0

* ------------------------------------------------------------------------------------------------
* Bias from ibt, a flat current
* ------------------------------------------------------------------------------------------------
* units of 1.25 uA; Vd and the reference current share this current, so it cancels from G
xtdiode  ibt    ibt   vss    vss    sg13_hv_nmos w=16u  l=8u  ng=4  as=4.08p ad=3.06p ps=20.08u pd=15.06u  $ 8 units, 10 uA
xtleg    tpg    ibt   vss    vss    sg13_hv_nmos w=4u   l=8u  ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xtpdiode tpg    tpg   vdd    vdd    sg13_hv_pmos w=8u   l=8u  ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrefn    refnd  ibt   vss    vss    sg13_hv_nmos w=12u  l=8u  ng=3  as=3.06p ad=3.06p ps=15.06u pd=15.06u  $ 6 units, 7.5 uA
xrefp    refpd  tpg   vdd    vdd    sg13_hv_pmos w=24u  l=8u  ng=6  as=6.12p ad=6.12p ps=30.12u pd=30.12u  $ 6 units
xfeed    t0     tpg   vdd    vdd    sg13_hv_pmos w=16u  l=8u  ng=4  as=4.08p ad=3.06p ps=20.08u pd=15.06u  $ 4 units, 5 uA down the string

* sense resistors in the drains, so the reference current reads as a voltage
xrsensen mop    refnd vss    rppd w=1u l=97.0u b=0
xrsensep refpd  mon   vss    rppd w=1u l=97.0u b=0

* ------------------------------------------------------------------------------------------------
* Vd: 5 uA down a geometric string, tap chosen by the code
* ------------------------------------------------------------------------------------------------
* R(k) from vdn to tap k is 15.92 kOhm 2.66^((31 - k) / 31), so G = 1.5 / R(k) and code 16 gives
* 58.7 uS. The span covers the corners' R C spread and +-3 sigma of the master's G error (5.6 %)
* with about 10 % at each end. Lengths at 257 ohm per um plus 70 ohm of heads. The rhigh share
* (-2300 ppm/K) grows toward code 31 as the heads' share (-950 ppm/K) grows toward code 0, so by
* hand every R(k) sits near +80 ppm/K against rppd's +170 ppm/K.
xrtune0  vdn     rt      vss    rhigh w=3u l=1.10u b=0                                           $ 0.56 kOhm at -2300 ppm/K
xrtune1  rt      t31     vss    rppd w=1u l=59.49u b=0
xs30      t30    t31    vss    rppd w=1u l=1.71u b=0
xs29      t29    t30    vss    rppd w=1u l=1.78u b=0
xs28      t28    t29    vss    rppd w=1u l=1.84u b=0
xs27      t27    t28    vss    rppd w=1u l=1.91u b=0
xs26      t26    t27    vss    rppd w=1u l=1.98u b=0
xs25      t25    t26    vss    rppd w=1u l=2.05u b=0
xs24      t24    t25    vss    rppd w=1u l=2.13u b=0
xs23      t23    t24    vss    rppd w=1u l=2.20u b=0
xs22      t22    t23    vss    rppd w=1u l=2.28u b=0
xs21      t21    t22    vss    rppd w=1u l=2.37u b=0
xs20      t20    t21    vss    rppd w=1u l=2.45u b=0
xs19      t19    t20    vss    rppd w=1u l=2.54u b=0
xs18      t18    t19    vss    rppd w=1u l=2.63u b=0
xs17      t17    t18    vss    rppd w=1u l=2.72u b=0
xs16      t16    t17    vss    rppd w=1u l=2.82u b=0
xs15      t15    t16    vss    rppd w=1u l=2.92u b=0
xs14      t14    t15    vss    rppd w=1u l=3.02u b=0
xs13      t13    t14    vss    rppd w=1u l=3.12u b=0
xs12      t12    t13    vss    rppd w=1u l=3.23u b=0
xs11      t11    t12    vss    rppd w=1u l=3.34u b=0
xs10      t10    t11    vss    rppd w=1u l=3.46u b=0
xs9       t9     t10    vss    rppd w=1u l=3.58u b=0
xs8       t8     t9     vss    rppd w=1u l=3.70u b=0
xs7       t7     t8     vss    rppd w=1u l=3.83u b=0
xs6       t6     t7     vss    rppd w=1u l=3.96u b=0
xs5       t5     t6     vss    rppd w=1u l=4.10u b=0
xs4       t4     t5     vss    rppd w=1u l=4.24u b=0
xs3       t3     t4     vss    rppd w=1u l=4.38u b=0
xs2       t2     t3     vss    rppd w=1u l=4.53u b=0
xs1       t1     t2     vss    rppd w=1u l=4.69u b=0
xs0       t0     t1     vss    rppd w=1u l=4.85u b=0

* vdn sits Vd(16) / 2 below vcm: the same rppd and current as the bias cell's vcm divider
xrb1     vdn    rb1   vss    rppd w=1u l=97.2u b=0
xrb2     rb1    rb2   vss    rppd w=1u l=97.2u b=0
xrb3     rb2    rb3   vss    rppd w=1u l=97.2u b=0
xrb4     rb3    rb4   vss    rppd w=1u l=97.2u b=0
xrb5     rb4    rb5   vss    rppd w=1u l=97.2u b=0
xrb6     rb5    rb6   vss    rppd w=1u l=97.2u b=0
xrb7     rb6    rb7   vss    rppd w=1u l=97.2u b=0
xrb8     rb7    vss   vss    rppd w=1u l=47.39u b=0

* ---- switch tree, d0 at the taps ----
xa0       a0     h0b   t0     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1       a0     h0    t1     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2       a1     h0b   t2     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3       a1     h0    t3     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4       a2     h0b   t4     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa5       a2     h0    t5     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa6       a3     h0b   t6     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa7       a3     h0    t7     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa8       a4     h0b   t8     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa9       a4     h0    t9     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa10      a5     h0b   t10    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa11      a5     h0    t11    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa12      a6     h0b   t12    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa13      a6     h0    t13    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa14      a7     h0b   t14    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa15      a7     h0    t15    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa16      a8     h0b   t16    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa17      a8     h0    t17    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa18      a9     h0b   t18    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa19      a9     h0    t19    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa20      a10    h0b   t20    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa21      a10    h0    t21    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa22      a11    h0b   t22    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa23      a11    h0    t23    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa24      a12    h0b   t24    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa25      a12    h0    t25    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa26      a13    h0b   t26    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa27      a13    h0    t27    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa28      a14    h0b   t28    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa29      a14    h0    t29    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa30      a15    h0b   t30    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa31      a15    h0    t31    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xb0       b0     h1b   a0     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1       b0     h1    a1     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2       b1     h1b   a2     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3       b1     h1    a3     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4       b2     h1b   a4     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb5       b2     h1    a5     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb6       b3     h1b   a6     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb7       b3     h1    a7     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb8       b4     h1b   a8     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb9       b4     h1    a9     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb10      b5     h1b   a10    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb11      b5     h1    a11    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb12      b6     h1b   a12    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb13      b6     h1    a13    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb14      b7     h1b   a14    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb15      b7     h1    a15    vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xc0       c0     h2b   b0     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1       c0     h2    b1     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2       c1     h2b   b2     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3       c1     h2    b3     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc4       c2     h2b   b4     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc5       c2     h2    b5     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc6       c3     h2b   b6     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc7       c3     h2    b7     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xe0       e0     h3b   c0     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1       e0     h3    c1     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2       e1     h3b   c2     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe3       e1     h3    c3     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xf0       vdp    h4b   e0     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf1       vdp    h4    e1     vss    sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------------------------
* Error integrator
* ------------------------------------------------------------------------------------------------
* mop and mon sit within a few mV of each other when locked, so one wide pair in weak inversion
* compares them. cint holds o1 against the diode side eax rather than ground, so o1 powers up
* beside eax, inside the steering range.
* The master's current moves I_ref / vb for a volt of vb, so its gain falls about 4 : 1 from the
* lowest vb (ff_cold, low codes) to the highest (ss_hot). The pair's tail copies vb / R_vi, so its
* gm rises with vb and the product stays flat over codes and corners; R_vi's rhigh half takes out
* most of the pair's 1 / T. The loop then crosses over below the master's own shift loop.
xeatail  eatail vio   vdd    vdd    sg13_hv_pmos w=1.5u l=4u        as=0.51p ad=0.51p ps=3.68u  pd=3.68u   $ 0.375 of vb / R_vi, 0.47 uA at tt, code 16
xeap     eax    mon   eatail vdd    sg13_hv_pmos w=80u  l=4u  ng=8  as=18.2p ad=15.2p ps=103.64u pd=83.04u $ 320 um2 a side for offset; W/L 20 keeps it nearer weak inversion at the largest tails
xean     o1     mop   eatail vdd    sg13_hv_pmos w=80u  l=4u  ng=8  as=18.2p ad=15.2p ps=103.64u pd=83.04u
xeacd    eax    eax   eaxm   vss    sg13_hv_nmos w=40u  l=16u ng=4  as=10.2p ad=7.6p  ps=51.02u pd=40.76u  $ cascoded for gain, 640 um2 for offset; W/L keeps eax about 0.6 V below the pair's sources
xeamd    eaxm   eaxm  vss    vss    sg13_hv_nmos w=40u  l=16u ng=4  as=10.2p ad=7.6p  ps=51.02u pd=40.76u
xeamo    eaom   eaxm  vss    vss    sg13_hv_nmos w=40u  l=16u ng=4  as=10.2p ad=7.6p  ps=51.02u pd=40.76u
xeaco    o1     eax   eaom   vss    sg13_hv_nmos w=40u  l=16u ng=4  as=10.2p ad=7.6p  ps=51.02u pd=40.76u

* zero near 130 kHz; rppd, so it stays there at every corner
xrzero1  o1     rz1   vss    rppd w=1u l=97.2u b=0                                              $ six units of 25 kOhm
xrzero2  rz1    rz2   vss    rppd w=1u l=97.2u b=0
xrzero3  rz2    rz3   vss    rppd w=1u l=97.2u b=0
xrzero4  rz3    rz4   vss    rppd w=1u l=97.2u b=0
xrzero5  rz4    rz5   vss    rppd w=1u l=97.2u b=0
xrzero6  rz5    rz6   vss    rppd w=1u l=97.2u b=0
xcint    rz6    eax   cap_cmim w=73.0u l=73.0u                                                      $ 8 pF

* vb to current; track = 0 pulls the amplifier's output down, so the copy stops with the master
xvi      vb     vix   vix    vio    tpg    htb    vdd    vss    tune_vi

* ------------------------------------------------------------------------------------------------
* Bounded output
* ------------------------------------------------------------------------------------------------
* o1 against eax steers a tail between vint and vint2 through two pMOS mirrors; each node also
* takes 0.63 uA, into 240 kOhm, so vint stays within vlo (0.15 V) and vlo plus the tail's 240 kOhm
* drop. The tail copies the dac's constant-gm reference, whose tap voltages follow the vb that the
* quad needs at each corner, so the top (0.73 V at tt) rises at the slow hot corner and falls at the
* cold ones; it stays below the vb at which G peaks (0.90 to 0.95 V), where the master can also
* settle with its level shift collapsed. vlo is a replica at the lower bound, and vint2 - vlo is the
* margin to the upper one.
* While the master starts up its current reads near zero and o1 rises; the pair's drains stop o1
* near the end of the steering range, so the loop does not wind up.
xstcopy  stn    vp    vdd    vdd    sg13_hv_pmos w=2.4u l=4u        as=0.82p ad=0.82p ps=5.48u  pd=5.48u   $ 0.24 of the dac's string feed
xstdiode stn    stn   vss    vss    sg13_hv_nmos w=10u  l=4u  ng=2  as=2.55p ad=1.7p  ps=15.1u  pd=10.2u
xsttail  sttail stn   vss    vss    sg13_hv_nmos w=10u  l=4u  ng=2  as=2.55p ad=1.7p  ps=15.1u  pd=10.2u
xrsta    sttail sta   vss    rppd w=1u l=194.3u b=0                                              $ 50 kOhm, o1 swings about +-0.45 V across vint's range
xrstb    sttail stb   vss    rppd w=1u l=194.3u b=0
xsta     sda    o1    sta    vss    sg13_hv_nmos w=10u  l=2u  ng=2  as=2.55p ad=1.7p  ps=15.1u  pd=10.2u
xstb     sdb    eax   stb    vss    sg13_hv_nmos w=10u  l=2u  ng=2  as=2.55p ad=1.7p  ps=15.1u  pd=10.2u
xsdad    sda    sda   vdd    vdd    sg13_hv_pmos w=8u   l=4u  ng=2  as=2.04p ad=1.36p ps=12.1u  pd=8.2u
xsdac    vint   sda   vdd    vdd    sg13_hv_pmos w=8u   l=4u  ng=2  as=2.04p ad=1.36p ps=12.1u  pd=8.2u
xsdbd    sdb    sdb   vdd    vdd    sg13_hv_pmos w=8u   l=4u  ng=2  as=2.04p ad=1.36p ps=12.1u  pd=8.2u
xsdbc    vint2  sdb   vdd    vdd    sg13_hv_pmos w=8u   l=4u  ng=2  as=2.04p ad=1.36p ps=12.1u  pd=8.2u

xfix1    vint   tpg   vdd    vdd    sg13_hv_pmos w=2u   l=8u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ half a unit each
xfix2    vint2  tpg   vdd    vdd    sg13_hv_pmos w=2u   l=8u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xfix3    vlo    tpg   vdd    vdd    sg13_hv_pmos w=2u   l=8u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xrint1   vint   rint1  vss    rppd w=1u l=155.4u b=0
xrint2   rint1  rint2  vss    rppd w=1u l=155.4u b=0
xrint3   rint2  rint3  vss    rppd w=1u l=155.4u b=0
xrint4   rint3  rint4  vss    rppd w=1u l=155.4u b=0
xrint5   rint4  rint5  vss    rppd w=1u l=155.4u b=0
xrint6   rint5  vss    vss    rppd w=1u l=155.4u b=0
xrintb1  vint2  rintb1 vss    rppd w=1u l=155.4u b=0
xrintb2  rintb1 rintb2 vss    rppd w=1u l=155.4u b=0
xrintb3  rintb2 rintb3 vss    rppd w=1u l=155.4u b=0
xrintb4  rintb3 rintb4 vss    rppd w=1u l=155.4u b=0
xrintb5  rintb4 rintb5 vss    rppd w=1u l=155.4u b=0
xrintb6  rintb5 vss    vss    rppd w=1u l=155.4u b=0
xrlo1    vlo    rlo1   vss    rppd w=1u l=155.4u b=0
xrlo2    rlo1   rlo2   vss    rppd w=1u l=155.4u b=0
xrlo3    rlo2   rlo3   vss    rppd w=1u l=155.4u b=0
xrlo4    rlo3   rlo4   vss    rppd w=1u l=155.4u b=0
xrlo5    rlo4   rlo5   vss    rppd w=1u l=155.4u b=0
xrlo6    rlo5   vss    vss    rppd w=1u l=155.4u b=0

.ends tune

* ------------------------------------------------------------------------------------------------
* vb to current
* ------------------------------------------------------------------------------------------------
* The amplifier holds sense at vb across R_vi, and vio is the pMOS gate line of vb / R_vi. The tune
* cell ties sense to vix; a testbench drives sense alone to break the loop.
.subckt tune_vi vb sense vix vio tpg off vdd vss

* ---- amplifier ----
* The pMOS pair takes vb down to the integrator's lower bound. vig sits one nMOS vgs above vix, and
* the long pair keeps that below its drains' limit
xvitail  vitail tpg   vdd    vdd    sg13_hv_pmos w=4u   l=8u        as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ one unit, 1.25 uA
xvip     vid    vb    vitail vdd    sg13_hv_pmos w=2u   l=8u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xvin     vig    sense vitail vdd    sg13_hv_pmos w=2u   l=8u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xvimd    vid    vid   vss    vss    sg13_hv_nmos w=4u   l=4u        as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xvimo    vig    vid   vss    vss    sg13_hv_nmos w=4u   l=4u        as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xvioff   vig    off   vss    vss    sg13_hv_nmos w=1u   l=0.45u     as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcvi     vig    vss   cap_cmim w=18.3u l=18.3u                                                      $ 0.5 pF, the dominant pole

* ---- output into R_vi ----
xviout   vio    vig   vix    vss    sg13_hv_nmos w=20u  l=1u  ng=2  as=5.1p  ad=3.4p  ps=30.2u  pd=20.4u   $ wide, for a low vgs
xvidiode vio    vio   vdd    vdd    sg13_hv_pmos w=4u   l=4u        as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* R_vi, 368 kOhm at tt, half rhigh
xrvih    vix    rvi0  vss    rhigh w=1u l=135u b=0                                              $ 184 kOhm at -2300 ppm/K
xrvi1    rvi0   rvi1  vss    rppd w=1u l=102.3u b=0                                             $ seven of 26.4 kOhm
xrvi2    rvi1   rvi2  vss    rppd w=1u l=102.3u b=0
xrvi3    rvi2   rvi3  vss    rppd w=1u l=102.3u b=0
xrvi4    rvi3   rvi4  vss    rppd w=1u l=102.3u b=0
xrvi5    rvi4   rvi5  vss    rppd w=1u l=102.3u b=0
xrvi6    rvi5   rvi6  vss    rppd w=1u l=102.3u b=0
xrvi7    rvi6   vss   vss    rppd w=1u l=102.3u b=0

.ends tune_vi
