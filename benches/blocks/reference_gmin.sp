* reference_gmin: run in a folder holding corner.spice and .spiceinit, ngspice -b reference_gmin.sp
* ------------------------------------------------------------------------------------------------
* reference_gmin.sp: the constant-gm reference under gmin stepping, code 0
* ------------------------------------------------------------------------------------------------
* ngspice's gmin stepping puts one conductance from every node to ground and lowers it step by
* step. With a large one the start-up's pull-up current is lost in it, and the reference current
* falls. The deck finds by bisection the node conductance at which the current is half its
* running value, each step an operating point by gmin stepping alone, and the ratio of the
* currents on either side of it: near 1 for a smooth fall, large where a low-current branch of the
* reference ends in a jump that gmin stepping cannot follow.
.include corner.spice
.include cells/dac.sp
.option method=gear reltol=1e-4 klu

* ---- supplies and code 0 ----
vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
rd0   d0   0 1k
rd1   d1   0 1k
rd2   d2   0 1k
rd3   d3   0 1k
rd4   d4   0 1k

* ---- dac, loaded by one vbbuf gate (estimated) ----
xdac  d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
cin   vdac 0 0.2p

.control
set num_threads=1
* Newton skipped, dynamic gmin stepping alone, no transient fallback: each operating point then
* ends on the branch that the stepping followed down to the node conductance of that run
set dyngmin
optran 0 1 0 0 0 0
* 1 TOhm node shunts as in the buffer bench; without them the nodes between open switches of the
* tree leave the matrix singular at the ordinary gmin
option rshunt=1e12
let valid = 1
let run_iref_ua = 0
let run_vn_v = 0
let low = 1e-5
let high = 1e-9
let middle = 0
let iref_ua = 0
let low_iref_ua = -1
let high_iref_ua = -1
let low_vn_v = 0
let step = 0

* ---- running state at the ordinary gmin ----
op
if $sim_status = 1
  let valid = 0
end
let run_iref_ua = 1e6*@n.xdac.xm2.nsg13_hv_nmos[ids]
let run_vn_v = v(xdac.vn)

* ---- bisection of the node conductance, 1 nS to 10 uS ----
* A run counts as low when the reference current is below half its running value. A run whose
* stepping stalls has met the end of a low branch above its conductance, so it counts as high,
* with the running current.
while step < 14
  let middle = sqrt(low*high)
  option gshunt = $&middle
  op
  let iref_ua = run_iref_ua
  if $sim_status = 0
    let iref_ua = 1e6*@n.xdac.xm2.nsg13_hv_nmos[ids]
  end
  if iref_ua < run_iref_ua/2
    let low = middle
    let low_iref_ua = iref_ua
    let low_vn_v = v(xdac.vn)
  else
    let high = middle
    let high_iref_ua = iref_ua
  end
  let step = step + 1
end
option gshunt = 0

* ---- figures ----
* No figure without a running state, or when the half-current point lies outside the range
if valid = 1 & low_iref_ua >= 0 & high_iref_ua >= 0 & low < 0.9e-5
  let half_us = 1e6*low
  let step_ratio = high_iref_ua/low_iref_ua
  echo "run_iref_ua = $&run_iref_ua"
  echo "run_vn_v = $&run_vn_v"
  echo "half_us = $&half_us"
  echo "low_iref_ua = $&low_iref_ua"
  echo "low_vn_v = $&low_vn_v"
  echo "step_ratio = $&step_ratio"
else
  echo "reference_gmin: no running state, or the current does not halve between 1 nS and 10 uS"
end
.endc
.end
