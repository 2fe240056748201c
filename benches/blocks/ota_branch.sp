* ota_branch.sp: run `ngspice -b benches/blocks/ota_branch.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* ota_branch.sp: output-branch current of one ota at rest
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp

.param vbias = 0.4777

* ------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vcmsrc    vcm    0      1.0
ibdut     vdd    ibdut  10u
vvb       vbsrc  0      {vbias}
rvb       vbsrc  vb     1k
rinp      vcm    inp    500
rinn      vcm    inn    500

* ------------------------------------------------------------------------------------------------
* Device under test, outputs held at vcm
* ------------------------------------------------------------------------------------------------
* The outputs sit at vcm and the sinks at a fixed cmc, so the pMOS cascodes carry the fold
* current less the quad's drain current whatever the sinks take. That branch current is what
* the cmfb must balance.
xdut      inp    inn    outp   outn   vb     cmc    ibdut  vdd    0      ota
voutp     outp   vcm    0
voutn     outn   vcm    0
vcmc      cmc    0      0.8

.control

op

* every device of both output branches in saturation, or no figure
foreach dev xoutsinkp xoutsinkn xncasp xncasn
  if abs(@n.xdut.{$dev}.nsg13_hv_nmos[vds]) < abs(@n.xdut.{$dev}.nsg13_hv_nmos[vdss])
    echo "$dev out of saturation"
    quit 1
  end
end
foreach dev xsrcp xsrcn xpcasp xpcasn
  if abs(@n.xdut.{$dev}.nsg13_hv_pmos[vds]) < abs(@n.xdut.{$dev}.nsg13_hv_pmos[vdss])
    echo "$dev out of saturation"
    quit 1
  end
end

let branchp_ua = abs(@n.xdut.xpcasp.nsg13_hv_pmos[ids]) * 1e6
let branchn_ua = abs(@n.xdut.xpcasn.nsg13_hv_pmos[ids]) * 1e6
let branch_cm_ua = (branchp_ua + branchn_ua) / 2
let branch_diff_ua = branchp_ua - branchn_ua
let tail_ua = abs(@n.xdut.xtail.nsg13_hv_nmos[ids]) * 1e6
echo "branchp_ua = $&branchp_ua"
echo "branchn_ua = $&branchn_ua"
echo "branch_cm_ua = $&branch_cm_ua"
echo "branch_diff_ua = $&branch_diff_ua"
echo "tail_ua = $&tail_ua"

.endc
.end
