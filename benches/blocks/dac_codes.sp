* dac_codes: run in a folder holding corner.spice and .spiceinit, ngspice -b dac_codes.sp
* ------------------------------------------------------------------------------------------------
* dac_codes.sp: vdac at every code, monotonicity, reference and current
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/dac.sp
.option method=gear reltol=1e-4 itl1=500

* ---- supplies and code inputs ----
vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}
vc0   c0   0 0
vc1   c1   0 0
vc2   c2   0 0
vc3   c3   0 0
vc4   c4   0 0
rc0   c0   d0 1k
rc1   c1   d1 1k
rc2   c2   d2 1k
rc3   c3   d3 1k
rc4   c4   d4 1k

* ---- dac, loaded by one vbbuf gate (estimated) ----
xdac  d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
cin   vdac 0 0.2p

* ---- quad replica: one 5 um / 2 um finger at 9 and 11 uA gives K ----
* K = (sqrt(2 I2) - sqrt(2 I1))^2 / (Vgs2 - Vgs1)^2, the square-law factor of the ota's quad
vrep  rep 0 {vdd}
iq1   rep q1 9u
iq2   rep q2 11u
xq1   q1 q1 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xq2   q2 q2 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
let vb = vector(32)
let idd = vector(32)
let iref = 0
let rref = 0
let kquad = 0
let code = 0
while code < 32
  let rest = code
  let b0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b3 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b4 = rest
  let level = @vddd[dc]
  let v0 = b0*level
  let v1 = b1*level
  let v2 = b2*level
  let v3 = b3*level
  let v4 = b4*level
  alter vc0 dc = v0
  alter vc1 dc = v1
  alter vc2 dc = v2
  alter vc3 dc = v3
  alter vc4 dc = v4
  op
  let vb[code] = v(vdac)
  let idd[code] = -i(vdd)
  if code = 16
    let iref = @n.xdac.xm1.nsg13_hv_nmos[ids]
    let rref = v(xdac.vr)/@n.xdac.xm2.nsg13_hv_nmos[ids]
    let kquad = (sqrt(22u) - sqrt(18u))^2/(v(q2) - v(q1))^2
  end
  let code = code + 1
end

* ---- figures ----
let steps = vector(31)
let k = 0
let worst = 10
let best = 0
while k < 31
  let steps[k] = vb[k+1]/vb[k]
  if steps[k] < worst
    let worst = steps[k]
  end
  if steps[k] > best
    let best = steps[k]
  end
  let k = k + 1
end
let vb0 = vb[0]
let vb16 = vb[16]
let vb31 = vb[31]
let span = vb[31]/vb[0]
let idd_ua = 1e6*idd[16]
let iref_ua = 1e6*iref
let rref_k = rref/1e3
let kquad_ua = 1e6*kquad
let gm_proxy_us = 2e6*kquad*vb16
let gm_rref = 2*kquad*vb16*rref
echo "vb0 = $&vb0"
echo "vb16 = $&vb16"
echo "vb31 = $&vb31"
echo "span = $&span"
echo "step_min = $&worst"
echo "step_max = $&best"
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
echo "rref_k = $&rref_k"
echo "kquad_ua = $&kquad_ua"
echo "gm_proxy_us = $&gm_proxy_us"
echo "gm_rref = $&gm_rref"
print vb
.endc
.end
