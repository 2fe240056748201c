* ------------------------------------------------------------------------------------------------
* dac.sp: 5-bit geometric trim dac for vb
* ------------------------------------------------------------------------------------------------
.subckt dac d0 d1 d2 d3 d4 vdac vp vdd vddd vss

* ---- level shifters, 1.2 V to 3.3 V ----
* hN follows dN, hNb is its complement; wide nMOS against narrow long pMOS, so the pull-down
* still wins at vddd = 1.08 V, ss, -40 C against vdd = 3.6 V
xli0   n0   d0   vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni0   n0   d0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt0   h0b  d0   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc0   h0   n0   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt0   h0b  h0   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc0   h0   h0b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli1   n1   d1   vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni1   n1   d1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt1   h1b  d1   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc1   h1   n1   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt1   h1b  h1   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc1   h1   h1b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli2   n2   d2   vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2   n2   d2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt2   h2b  d2   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc2   h2   n2   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt2   h2b  h2   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc2   h2   h2b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli3   n3   d3   vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni3   n3   d3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt3   h3b  d3   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc3   h3   n3   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt3   h3b  h3   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc3   h3   h3b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

xli4   n4   d4   vddd vddd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni4   n4   d4   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnt4   h4b  d4   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xnc4   h4   n4   vss  vss  sg13_hv_nmos w=10u  l=0.45u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xpt4   h4b  h4   vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc4   h4   h4b  vdd  vdd  sg13_hv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- constant-gm reference ----
* beta multiplier of quad fingers (5 um / 2 um), 1 : 8; self-cascoded so that m1 and m2 see
* nearly the same drain voltage
xm1    vn   vn   vss  vss  sg13_hv_nmos w=10u  l=2u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xm2    vm   vn   vr   vss  sg13_hv_nmos w=80u  l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmc1   vc   vc   vn   vss  sg13_hv_nmos w=10u  l=1u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xmc2   vp   vc   vm   vss  sg13_hv_nmos w=10u  l=1u ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xrref  vr   vss  vss  rppd w=1u l=50.5u b=0
xmp3   vp   vp   vdd  vdd  sg13_hv_pmos w=10u  l=4u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xmp4   vc   vp   vdd  vdd  sg13_hv_pmos w=10u  l=4u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ---- start-up ----
* a weak pull-up holds the sense node high while vn is low, and the injector then pulls vp
* down; once the reference runs the sense device holds the injector's gate at a few mV
* The pull-up gates sit at vn, not vc: the pull-up then conducts a little in every state, and
* Newton finds the operating point of the whole filter without gmin or source stepping.
xsud   sud  sud  vdd  vdd  sg13_hv_pmos w=0.5u l=10u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu1   su1  vn   sud  vdd  sg13_hv_pmos w=0.5u l=10u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu2   su2  vn   su1  vdd  sg13_hv_pmos w=0.5u l=10u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu3   sense vn  su2  vdd  sg13_hv_pmos w=0.5u l=10u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsns   sense vn  vss  vss  sg13_hv_nmos w=5u   l=2u    as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xkick  vp   sense vss vss  sg13_hv_nmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- string feed ----
xmp5   t31  vp   vdd  vdd  sg13_hv_pmos w=10u  l=4u    as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ---- geometric string, tap k at 0.3632 V r^k, r = 1.68^(1/31) ----
* the span covers the fc spread of the five corners with 10 % at each end; lengths for 10 uA at
* 257 ohm per um plus 70 ohm of heads
xrb    t0   vss  vss  rppd w=1u l=141.05u b=0
xs0    t1   t0   vss  rppd w=1u l=2.11u b=0
xs1    t2   t1   vss  rppd w=1u l=2.15u b=0
xs2    t3   t2   vss  rppd w=1u l=2.19u b=0
xs3    t4   t3   vss  rppd w=1u l=2.24u b=0
xs4    t5   t4   vss  rppd w=1u l=2.28u b=0
xs5    t6   t5   vss  rppd w=1u l=2.32u b=0
xs6    t7   t6   vss  rppd w=1u l=2.36u b=0
xs7    t8   t7   vss  rppd w=1u l=2.41u b=0
xs8    t9   t8   vss  rppd w=1u l=2.45u b=0
xs9    t10  t9   vss  rppd w=1u l=2.50u b=0
xs10   t11  t10  vss  rppd w=1u l=2.55u b=0
xs11   t12  t11  vss  rppd w=1u l=2.59u b=0
xs12   t13  t12  vss  rppd w=1u l=2.64u b=0
xs13   t14  t13  vss  rppd w=1u l=2.69u b=0
xs14   t15  t14  vss  rppd w=1u l=2.74u b=0
xs15   t16  t15  vss  rppd w=1u l=2.79u b=0
xs16   t17  t16  vss  rppd w=1u l=2.84u b=0
xs17   t18  t17  vss  rppd w=1u l=2.90u b=0
xs18   t19  t18  vss  rppd w=1u l=2.95u b=0
xs19   t20  t19  vss  rppd w=1u l=3.01u b=0
xs20   t21  t20  vss  rppd w=1u l=3.06u b=0
xs21   t22  t21  vss  rppd w=1u l=3.12u b=0
xs22   t23  t22  vss  rppd w=1u l=3.17u b=0
xs23   t24  t23  vss  rppd w=1u l=3.23u b=0
xs24   t25  t24  vss  rppd w=1u l=3.29u b=0
xs25   t26  t25  vss  rppd w=1u l=3.35u b=0
xs26   t27  t26  vss  rppd w=1u l=3.41u b=0
xs27   t28  t27  vss  rppd w=1u l=3.47u b=0
xs28   t29  t28  vss  rppd w=1u l=3.54u b=0
xs29   t30  t29  vss  rppd w=1u l=3.60u b=0
xs30   t31  t30  vss  rppd w=1u l=3.67u b=0

* ---- switch tree, d0 at the taps ----
xa0    a0   h0b  t0   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1    a0   h0   t1   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2    a1   h0b  t2   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3    a1   h0   t3   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4    a2   h0b  t4   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa5    a2   h0   t5   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa6    a3   h0b  t6   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa7    a3   h0   t7   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa8    a4   h0b  t8   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa9    a4   h0   t9   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa10   a5   h0b  t10  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa11   a5   h0   t11  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa12   a6   h0b  t12  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa13   a6   h0   t13  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa14   a7   h0b  t14  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa15   a7   h0   t15  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa16   a8   h0b  t16  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa17   a8   h0   t17  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa18   a9   h0b  t18  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa19   a9   h0   t19  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa20   a10  h0b  t20  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa21   a10  h0   t21  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa22   a11  h0b  t22  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa23   a11  h0   t23  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa24   a12  h0b  t24  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa25   a12  h0   t25  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa26   a13  h0b  t26  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa27   a13  h0   t27  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa28   a14  h0b  t28  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa29   a14  h0   t29  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa30   a15  h0b  t30  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa31   a15  h0   t31  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- switch tree, d1 ----
xb0    b0   h1b  a0   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1    b0   h1   a1   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2    b1   h1b  a2   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3    b1   h1   a3   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4    b2   h1b  a4   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb5    b2   h1   a5   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb6    b3   h1b  a6   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb7    b3   h1   a7   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb8    b4   h1b  a8   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb9    b4   h1   a9   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb10   b5   h1b  a10  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb11   b5   h1   a11  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb12   b6   h1b  a12  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb13   b6   h1   a13  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb14   b7   h1b  a14  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb15   b7   h1   a15  vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- switch tree, d2 ----
xc0    c0   h2b  b0   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1    c0   h2   b1   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2    c1   h2b  b2   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3    c1   h2   b3   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc4    c2   h2b  b4   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc5    c2   h2   b5   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc6    c3   h2b  b6   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc7    c3   h2   b7   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- switch tree, d3 and d4 ----
xe0    e0   h3b  c0   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe1    e0   h3   c1   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2    e1   h3b  c2   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe3    e1   h3   c3   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf0    vdac h4b  e0   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf1    vdac h4   e1   vss  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dac
