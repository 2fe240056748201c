* cmfb_start.sp: run `ngspice -b benches/blocks/cmfb_start.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* cmfb_start.sp: node common mode released from either rail
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp
.include cells/cmfb.sp

* ------------------------------------------------------------------------------------------------
* One integrating node with two ota outputs
* ------------------------------------------------------------------------------------------------
* The next stage's input loads the node; that stage has its own node and cmfb.
.subckt node cmcdrv cmcload outp outn vb vcm vdd params: cfloat=5p
ibcm      vdd    ibcm   10u
xcmfb     outp   outn   vcm    cmcdrv ibcm   vdd    0      cmfb
ib1       vdd    ib1    10u
r1p       vcm    in1p   500
r1n       vcm    in1n   500
x1        in1p   in1n   outp   outn   vb     cmcload ib1  vdd    0      ota
ib2       vdd    ib2    10u
r2p       vcm    in2p   500
r2n       vcm    in2n   500
x2        in2p   in2n   outp   outn   vb     cmcload ib2  vdd    0      ota
cp        outp   0      2p
cn        outn   0      2p
xcfa      outp   outn   cap_cmim w={sqrt(cfloat / 2 / 1.5e-3)} l={sqrt(cfloat / 2 / 1.5e-3)}
xcfb      outn   outp   cap_cmim w={sqrt(cfloat / 2 / 1.5e-3)} l={sqrt(cfloat / 2 / 1.5e-3)}
ibn       vdd    ibn    10u
ibncm     vdd    ibncm  10u
xnext     outp   outn   nextp  nextn  vb     nextcmc ibn  vdd    0      ota
xnextcmfb nextp  nextn  vcm    nextcmc ibncm  vdd    0      cmfb
cnp       nextp  0      2p
cnn       nextn  0      2p
.ends node

* third ota for a node that carries three outputs
.subckt third cmcload outp outn vb vcm vdd
ib3       vdd    ib3    10u
r3p       vcm    in3p   500
r3n       vcm    in3n   500
x3        in3p   in3n   outp   outn   vb     cmcload ib3  vdd    0      ota
.ends third

* ------------------------------------------------------------------------------------------------
* Supplies and two three-output nodes
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vcmsrc    vcm    0      1.0
vvb       vbsrc  0      0.4777
rvb       vbsrc  vb     1k

xhigh     cmchigh cmchigh outph outnh vb    vcm    vdd    node   cfloat=5p
xhighthird cmchigh outph outnh vb     vcm    vdd    third
xlow      cmclow cmclow outpl  outnl  vb     vcm    vdd    node   cfloat=5p
xlowthird cmclow outpl  outnl  vb     vcm    vdd    third

* The operating point is solved with the node held at a rail; the transient then releases it.
.ic v(outph)={vdd} v(outnh)={vdd} v(outpl)=0 v(outnl)=0
.option method=gear reltol=1e-4

.control
tran 10n 50u
let cmhigh = (v(outph) + v(outnh)) / 2
let cmlow = (v(outpl) + v(outnl)) / 2
let errhigh = abs(cmhigh - 1.0)
let errlow = abs(cmlow - 1.0)
let start_high = cmhigh[0]
let start_low = cmlow[0]
print start_high start_low
meas tran settle_high when errhigh = 0.02 fall = last
meas tran settle_low when errlow = 0.02 fall = last
let settle_us_from_vdd = settle_high * 1e6
let settle_us_from_vss = settle_low * 1e6
let npoint = length(cmhigh)
let final_cm_error_mv_high = (cmhigh[npoint - 1] - 1.0) * 1000
let final_cm_error_mv_low = (cmlow[npoint - 1] - 1.0) * 1000
print settle_us_from_vdd settle_us_from_vss final_cm_error_mv_high final_cm_error_mv_low
.endc
.end
