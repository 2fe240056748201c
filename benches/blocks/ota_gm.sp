* ota_gm.sp: run `ngspice -b benches/blocks/ota_gm.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* ota_gm.sp: gm against vb and quasi-static HD3 of one ota
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp
.include cells/cmfb.sp

* ------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vcmsrc    vcm    0      1.0
ibdut     vdd    ibdut  10u
ibcmfb    vdd    ibcmfb 10u
ibnext    vdd    ibnext 10u
ibnextcm  vdd    ibnextcm 10u
vvb       vbsrc  0      0.4777
rvb       vbsrc  vb     1k

* differential input, 500 ohm per leg; vtheta steps the input along one sine period
vdiff     diff   0      0
vtheta    theta  0      0
bsine     sine   0      v = {amplitude} * sin(v(theta))
rsine     sine   0      1meg
.param amplitude = 0
einp      srcp   vcm    vol = '0.5 * (v(diff) + v(sine))'
einn      srcn   vcm    vol = '-0.5 * (v(diff) + v(sine))'
rsrcp     srcp   inp    500
rsrcn     srcn   inn    500

* ------------------------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------------------------
xdut      inp    inn    outp   outn   vb     cmc    ibdut  vdd    0      ota
xcmfb     outp   outn   vcm    cmc    ibcmfb vdd    0      cmfb

* The 0 V source shorts the outputs differentially and leaves the common mode to the cmfb, so its
* current is the output current.
vshort    outp   outn   0
cloadp    outp   0      2p
cloadn    outn   0      2p

* next stage as load
xnext     outp   outn   nextp  nextn  vb     nextcmc ibnext vdd   0      ota
xnextcmfb nextp  nextn  vcm    nextcmc ibnextcm vdd  0      cmfb
cnextp    nextp  0      2p
cnextn    nextn  0      2p

.control

* ------------------------------------------------------------------------------------------------
* gm from a +-5 mV step, vb swept 0.25 to 0.80 V in 2 mV steps
* ------------------------------------------------------------------------------------------------
alter vdiff dc = 0.005
dc vvb 0.25 0.80 0.002
let iplus = i(vshort)
let cmplus = v(outp)
set sweepplot = $curplot
alter vdiff dc = -0.005
dc vvb 0.25 0.80 0.002
let gm_us = ({$sweepplot}.iplus - i(vshort)) / 0.01 * 1e6
let vbsweep = v(vbsrc)
let npoint = length(gm_us)
if npoint <> 276
  echo "gm sweep has the wrong number of points"
  quit 1
end

* monotonic and common mode held from 0.30 V up
let rising = gm_us[26, npoint - 1] - gm_us[25, npoint - 2]
let gm_step_min_us = vecmin(rising)
let gm_monotonic = gm_step_min_us gt 0
let cm_error_mv = vecmax(abs({$sweepplot}.cmplus[25, npoint - 1] - 1.0)) * 1000
print gm_monotonic gm_step_min_us cm_error_mv

* table every 50 mV, and the tt codes 0, 16 and 31
let k = 25
while k < npoint
  if (k % 25) = 0
    let vbmv = vbsweep[k] * 1000
    let gmk = gm_us[k]
    echo "gm_us_vb$&vbmv = $&gmk"
  end
  let k = k + 1
end
meas dc gm_us_code0 find gm_us at = 0.3696
meas dc gm_us_code16 find gm_us at = 0.4777
meas dc gm_us_code31 find gm_us at = 0.6076

* ------------------------------------------------------------------------------------------------
* HD3 at 150 mV peak from 32 points along one period
* ------------------------------------------------------------------------------------------------
* 370, 478 and 608 mV are the tt codes 0, 16 and 31; 300 and 770 mV bound vb over the corners.
alter vdiff dc = 0
alterparam amplitude = 0.15
reset
foreach vbmv 300 370 478 608 700 770
  let vbnow = $vbmv / 1000
  alter vvb dc = $&vbnow
  dc vtheta 0 6.09 0.1963495408
  if length(v(theta)) <> 32
    echo "hd3 sweep has the wrong number of points"
    quit 1
  end
  let base = mean(i(vshort) * sin(v(theta)))
  let third = mean(i(vshort) * sin(3 * v(theta)))
  let hd3_dbc = 20 * log10(abs(third) / abs(base))
  echo "hd3_dbc_vb$vbmv = $&hd3_dbc"
end

.endc
.end
