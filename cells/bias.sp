* ------------------------------------------------------------------------------------------------
* bias.sp: bench current mirrored to every block, and vcm
* ------------------------------------------------------------------------------------------------
.subckt bias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd vss

* ---- input diode and nMOS mirror ----
* self-cascoded: the upper devices at a quarter of the lower W/L hold both lower drains at the
* same small voltage, so the copy does not move with vdd
xmin   nin   ibias vss vss  sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmic   ibias ibias nin vss  sg13_hv_nmos w=5u  l=8u      as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnm   nm    ibias vss vss  sg13_hv_nmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmnc   pc    ibias nm  vss  sg13_hv_nmos w=5u  l=8u      as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---- pMOS cascode diodes ----
xmpd   pg    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmcd   pc    pc   pg   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ---- outputs, 10 uA each ----
xmo1   s1    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc1   ib1   pc   s1   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo2   s2    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc2   ib2   pc   s2   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo3   s3    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc3   ib3   pc   s3   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo4   s4    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc4   ib4   pc   s4   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo5   s5    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc5   ib5   pc   s5   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo6   s6    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc6   ib6   pc   s6   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo7   s7    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc7   ib7   pc   s7   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo8   s8    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc8   ib8   pc   s8   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo9   s9    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc9   ib9   pc   s9   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo10  s10   pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc10  ib10  pc   s10  vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo11  s11   pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc11  ib11  pc   s11  vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ---- tune: master ota, its cmfb, and the flat current for Vd and the reference ----
xmo12  s12   pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc12  ib12  pc   s12  vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo13  s13   pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc13  ib13  pc   s13  vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmo14  s14   pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmc14  ib14  pc   s14  vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ---- vcm, 10 uA into 100 kOhm ----
xmov   sv    pg   vdd  vdd  sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmcv   vcm   pc   sv   vdd  sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrv1   vcm   rv1  vss  rppd w=1u l=97.2u b=0
xrv2   rv1   rv2  vss  rppd w=1u l=97.2u b=0
xrv3   rv2   rv3  vss  rppd w=1u l=97.2u b=0
xrv4   rv3   vss  vss  rppd w=1u l=97.2u b=0
xcv    vcm   vss  cap_cmim w=51.6u l=51.6u

.ends bias
