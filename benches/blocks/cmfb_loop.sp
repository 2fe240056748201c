* cmfb_loop.sp: run `ngspice -b benches/blocks/cmfb_loop.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* cmfb_loop.sp: common-mode loop gain and phase margin at cmc
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp
.include cells/cmfb.sp

* ------------------------------------------------------------------------------------------------
* One integrating node with two ota outputs
* ------------------------------------------------------------------------------------------------
* The cmfb drives cmcdrv and the otas read cmcload, so the loop can be broken between them. The
* next stage's input loads the node; that stage has its own node and cmfb.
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
* Supplies and the four nodes
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vcmsrc    vcm    0      1.0
vvb       vbsrc  0      0.4777
rvb       vbsrc  vb     1k

* two outputs, 5 pF and 12 pF floating
xa        drva   loada  outpa  outna  vb     vcm    vdd    node   cfloat=5p
xb        drvb   loadb  outpb  outnb  vb     vcm    vdd    node   cfloat=12p
* three outputs, 5 pF and 12 pF floating
xc        drvc   loadc  outpc  outnc  vb     vcm    vdd    node   cfloat=5p
xcthird   loadc  outpc  outnc  vb     vcm    vdd    third
xd        drvd   loadd  outpd  outnd  vb     vcm    vdd    node   cfloat=12p
xdthird   loadd  outpd  outnd  vb     vcm    vdd    third

* Middlebrook probes: voltage injection in series, current injection into the load side
vinja     loada  drva   dc 0 ac 1
iinja     0      loada  dc 0 ac 0
vinjb     loadb  drvb   dc 0 ac 1
iinjb     0      loadb  dc 0 ac 0
vinjc     loadc  drvc   dc 0 ac 1
iinjc     0      loadc  dc 0 ac 0
vinjd     loadd  drvd   dc 0 ac 1
iinjd     0      loadd  dc 0 ac 0

.control
op
let node_cm_error_mv = (v(outpc) + v(outnc)) / 2 * 1000 - 1000
print node_cm_error_mv v(drvc)

* ------------------------------------------------------------------------------------------------
* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
* ------------------------------------------------------------------------------------------------
ac dec 20 1 1g
let tva = -v(drva) / v(loada)
let tvb = -v(drvb) / v(loadb)
let tvc = -v(drvc) / v(loadc)
let tvd = -v(drvd) / v(loadd)
foreach src vinja vinjb vinjc vinjd
  alter $src acmag = 0
end
foreach src iinja iinjb iinjc iinjd
  alter $src acmag = 1
end
ac dec 20 1 1g
let tia = i(vinja) / (1 - i(vinja))
let tib = i(vinjb) / (1 - i(vinjb))
let tic = i(vinjc) / (1 - i(vinjc))
let tid = i(vinjd) / (1 - i(vinjd))
let loopa = (ac1.tva * tia - 1) / (ac1.tva + tia + 2)
let loopb = (ac1.tvb * tib - 1) / (ac1.tvb + tib + 2)
let loopc = (ac1.tvc * tic - 1) / (ac1.tvc + tic + 2)
let loopd = (ac1.tvd * tid - 1) / (ac1.tvd + tid + 2)
foreach case a b c d
  let gain_db = db(loop{$case})
  let phase_deg = 180 / pi * cph(loop{$case})
  meas ac funity when gain_db = 0 fall = 1
  meas ac phase_at find phase_deg at = funity
  let loop_gain_dc_db = gain_db[0]
  let loop_gain_10k_db = gain_db[80]
  let unity_mhz = funity / 1e6
  let phase_margin_deg = 180 + phase_at - phase_deg[0]
  echo "loop_gain_dc_db_$case = $&loop_gain_dc_db"
  echo "loop_gain_10k_db_$case = $&loop_gain_10k_db"
  echo "unity_mhz_$case = $&unity_mhz"
  echo "phase_margin_deg_$case = $&phase_margin_deg"
end

.endc
.end
