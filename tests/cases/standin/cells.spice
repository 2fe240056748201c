* ------------------------------------------------------------------------------------------------
* cells.spice: ideal leaf cells of the filter stand-in
* ------------------------------------------------------------------------------------------------
* Test input only. Ideal elements stand in for the transistor cells so that the benches and the
* trim can be checked against closed-form answers.

* ---- transconductor: i(out) = gm(vb) v(inp, inn), gm = 60 uS at vb(16) = 0.4714 V ----
.subckt standin_gm inp inn out vb
bgm 0 out i = 60u * v(vb) / (0.3632 * pwr(1.68, 16 / 31)) * v(inp, inn)
.ends standin_gm

* ---- code to vb, geometric from 0.3632 V at code 0 to 0.6102 V at code 31 ----
.subckt standin_dac d0 d1 d2 d3 d4 vb vddd vss
bcode code vss v = (v(d0) > v(vddd) / 2 ? 1 : 0) + (v(d1) > v(vddd) / 2 ? 2 : 0)
+ + (v(d2) > v(vddd) / 2 ? 4 : 0) + (v(d3) > v(vddd) / 2 ? 8 : 0) + (v(d4) > v(vddd) / 2 ? 16 : 0)
bvb vb vss v = 0.3632 * pwr(1.68, v(code, vss) / 31)
.ends standin_dac
