* fingers.spice: a small netlist in the form that Magic's extraction writes, for layout/fingers.py
.subckt pair inp inn out tail vdd vss
X0 out inp tail vss sg13_hv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=1u pre_layout=0
X1 tail inp out vss sg13_hv_nmos ad=0.3p pd=2u as=0.4p ps=2.5u w=2u l=1u pre_layout=0
X2 out inn tail vss sg13_hv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=2u pre_layout=0
X3 tail tail tail vss sg13_hv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=1u l=1u pre_layout=0
X4 tail tail tail vss sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=1u pre_layout=0
X5 out vdd vss rppd l=10u w=1u
X6 out inp vdd vdd sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
Cw0 out inp 1.5e-15
Cw1 tail vss 2e-15
.ends pair
