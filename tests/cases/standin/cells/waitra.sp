* ------------------------------------------------------------------------------------------------
* waitra.sp: ideal stand-in of the Waitra top level
* ------------------------------------------------------------------------------------------------
* Test input only. The output carries a memoryless third-order term y = x - a3 x^3 (a3 from the
* header's standin_a3) so that THD has a closed-form answer. The supplies draw fixed currents of
* 1.2 mA (vdd) and 0.05 mA (vddd).

.subckt waitra inp inn outp outn d0 d1 d2 d3 d4 ibias vcm vdd vddd vss
* ---- code and ladder ----
xdac d0 d1 d2 d3 d4 vb vddd vss standin_dac
xladder din out vb standin_ladder
bin din 0 v = v(inp, inn)

* ---- outputs about vcm ----
boutp outp vss v = v(vcm, vss) + 0.5 * (v(out) - {standin_a3} * pwr(v(out), 3))
boutn outn vss v = v(vcm, vss) - 0.5 * (v(out) - {standin_a3} * pwr(v(out), 3))

* ---- ladder nodes 1 and 2, common modes off vcm by the header's standin_cm1 and standin_cm2 ----
xlad vcm vss standin_nodes

* ---- common mode and bias ----
vref ref vss dc 1.0
rvcm ref vcm 1k
rbias ibias vss 50k

* ---- supply currents ----
idd vdd vss dc 1.2m
iddd vddd vss dc 50u
.ends waitra

.subckt standin_nodes vcm vss
bn1p n1p vss v = v(vcm, vss) + {standin_cm1} + 0.01
bn1n n1n vss v = v(vcm, vss) + {standin_cm1} - 0.01
bn2p n2p vss v = v(vcm, vss) + {standin_cm2} + 0.02
bn2n n2n vss v = v(vcm, vss) + {standin_cm2} - 0.02
.ends standin_nodes
