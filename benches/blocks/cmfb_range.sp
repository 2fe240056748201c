Waitra cmfb_range: node common mode against a bench load of the node, correction range
* ------------------------------------------------------------------------------------------------
* cmfb_range.sp: correction range of the cmfb on a two-ota node
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp
.include cells/cmfb.sp

* ---- supplies ----
vdd       vdd    0      {vdd}
vcmsrc    vcm    0      1.0
vvb       vbsrc  0      0.4777
rvb       vbsrc  vb     1k

* ---- one node, two ota outputs ----
ibcm      vdd    ibcm   10u
xcmfb     outp   outn   vcm    cmc    ibcm   vdd    0      cmfb
ib1       vdd    ib1    10u
r1p       vcm    in1p   500
r1n       vcm    in1n   500
x1        in1p   in1n   outp   outn   vb     cmc    ib1    vdd    0      ota
ib2       vdd    ib2    10u
r2p       vcm    in2p   500
r2n       vcm    in2n   500
x2        in2p   in2n   outp   outn   vb     cmc    ib2    vdd    0      ota

* ---- bench load per side, into the node ----
* a load of I per side asks every ota sink on the node for I/2 more current
vload     load   0      0
gloadp    0      outp   load   0      1e-6
gloadn    0      outn   load   0      1e-6

.control
set num_threads=1
op
let sink_ua = @n.x1.xoutsinkp.nsg13_hv_nmos[ids]*1e6
let diode_ua = @n.xcmfb.xdiode.nsg13_hv_nmos[ids]*1e6
print sink_ua diode_ua v(xcmfb.int) v(cmc)

* ---- load swept in uA per side ----
dc vload -60 60 1
let cm_mv = ((v(outp) + v(outn))/2 - 1.0)*1000
let per_sink = v(load)/2
let range_lo = 0
let range_hi = 0
meas dc range_hi when cm_mv = 20 rise=1
meas dc range_lo when cm_mv = -20 cross=1
print per_sink cm_mv v(xcmfb.int) v(cmc)
let range_up_ua = range_hi/2
let range_down_ua = range_lo/2
print range_up_ua range_down_ua
.endc
.end
