* ------------------------------------------------------------------------------------------------
* waitra.sp: ideal stand-in of the Waitra top level
* ------------------------------------------------------------------------------------------------
* Test input only. The output carries a memoryless third-order term y = x - a3 x^3 (a3 from the
* header's standin_a3) so that THD has a closed-form answer. The supplies draw fixed currents of
* 1.2 mA (vdd) and 0.05 mA (vddd).

.subckt waitra inp inn outp outn d0 d1 d2 d3 d4 track ibias vcm vdd vddd vss
* ---- bias, code and mode, as in the top level ----
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd vss bias
xdac  d0 d1 d2 d3 d4 vdac vpref vdd vddd vss dac
xtune d0 d1 d2 d3 d4 track vdac vpref vbin vb vcm ib12 ib13 ib14 vdd vddd vss tune
xbuf  vbin vb vb ib11 vdd vss vbbuf

* ---- ladder ----
xladder din out vb standin_ladder
bin din 0 v = v(inp, inn)

* ---- outputs about vcm ----
boutp outp vss v = v(vcm, vss) + 0.5 * (v(out) - {standin_a3} * pwr(v(out), 3))
boutn outn vss v = v(vcm, vss) - 0.5 * (v(out) - {standin_a3} * pwr(v(out), 3))
* the benches' nodesets sit on these nodes, and KLU sets a node only where the matrix holds its
* diagonal, which a node that only a voltage source drives lacks; 1 TOhm gives it one
rshoutp outp vss 1e12
rshoutn outn vss 1e12

* ---- ladder nodes 1 and 2, common modes off vcm by the header's standin_cm1 and standin_cm2 ----
xlad vcm vss standin_nodes

* ---- supply currents ----
idd vdd vss dc 1.2m
iddd vddd vss dc 50u
.ends waitra

.subckt standin_nodes vcm vss
bn1p n1p vss v = v(vcm, vss) + {standin_cm1} + 0.01
bn1n n1n vss v = v(vcm, vss) + {standin_cm1} - 0.01
bn2p n2p vss v = v(vcm, vss) + {standin_cm2} + 0.02
bn2n n2n vss v = v(vcm, vss) + {standin_cm2} - 0.02
rsh1p n1p vss 1e12
rsh1n n1n vss 1e12
rsh2p n2p vss 1e12
rsh2n n2n vss 1e12
.ends standin_nodes
