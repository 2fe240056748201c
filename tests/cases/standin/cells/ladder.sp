* ------------------------------------------------------------------------------------------------
* ladder.sp: ideal leapfrog ladder of the filter stand-in
* ------------------------------------------------------------------------------------------------
* Test input only. The ladder works on the differential voltage as one node voltage a side of
* ground, with C = 60 uS / (2 pi 1.5 MHz) scaled by the header's standin_cap_scale, and a first-order
* temperature coefficient from the header's standin_cap_tc (per K, from 27 C).

.param standin_cap = {60u / (2 * 3.14159265358979 * 1.5meg) * standin_cap_scale}

.subckt standin_ladder in out vb
* ---- node 1, C1 = 1 ----
xgin in 0 n1 vb standin_gm
xgr1 0 n1 n1 vb standin_gm
xg12 0 n2 n1 vb standin_gm
c1 n1 0 {standin_cap} tc1={standin_cap_tc}

* ---- node 2, L2 = 2 ----
xg21 n1 out n2 vb standin_gm
c2 n2 0 {2 * standin_cap} tc1={standin_cap_tc}

* ---- node 3, C3 = 1 ----
xg32 n2 0 out vb standin_gm
xgr2 0 out out vb standin_gm
c3 out 0 {standin_cap} tc1={standin_cap_tc}
.ends standin_ladder
