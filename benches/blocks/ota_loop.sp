* ota_loop.sp: run `ngspice -b benches/blocks/ota_loop.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* ota_loop.sp: phase margin of the ota's shift-current loop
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
vvb       vbsrc  0      0.4777
rvb       vbsrc  vb     1k

* ------------------------------------------------------------------------------------------------
* One ota at rest, which biases the loop under test
* ------------------------------------------------------------------------------------------------
rinp      vcm    inp    500
rinn      vcm    inn    500
xdut      inp    inn    outp   outn   vb     cmc    ibdut  vdd    0      ota
xcmfb     outp   outn   vcm    cmc    ibcmfb vdd    0      cmfb
cloadp    outp   0      2p
cloadn    outn   0      2p

* ------------------------------------------------------------------------------------------------
* The ota's own shift loop, opened between ref and sense
* ------------------------------------------------------------------------------------------------
* The copy shares ib and vpf with xdut (gate loads only), and its sinks and feeds see the drain
* voltages of xdut's, so it sits at xdut's operating point.
xloop     vb     sense  ref    lowp   lown   feedp  feedn  ibdut  xdut.vpf vdd  0      ota_shift
elowp     lowp   0      xdut.lowp 0   1
elown     lown   0      xdut.lown 0   1
efeedp    feedp  0      xdut.highp 0  1
efeedn    feedn  0      xdut.highn 0  1

* Middlebrook probes: voltage injection in series, current injection into the amplifier side
vinj      sense  ref    dc 0 ac 1
iinj      0      sense  dc 0 ac 0

.control

* ------------------------------------------------------------------------------------------------
* Rest point against the closed loop in xdut
* ------------------------------------------------------------------------------------------------
op
let ref_error_mv = (v(ref) - v(xdut.ref)) * 1000
let shift_error_pct = (@n.xloop.xsinkp.nsg13_hv_nmos[ids] / @n.xdut.xshift.xsinkp.nsg13_hv_nmos[ids] - 1) * 100
print ref_error_mv shift_error_pct

* ------------------------------------------------------------------------------------------------
* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) at the ends of vb and at code 16
* ------------------------------------------------------------------------------------------------
foreach vbmv 300 478 770
  let vbnow = $vbmv / 1000
  alter vvb dc = $&vbnow
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 1 1g
  let tv = -v(ref) / v(sense)
  set voltplot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1 1g
  let ti = i(vinj) / (1 - i(vinj))
  let loop = ({$voltplot}.tv * ti - 1) / ({$voltplot}.tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  meas ac funity when gain_db = 0 fall = 1
  meas ac phase_at find phase_deg at = funity
  let loop_gain_dc_db = gain_db[0]
  let unity_khz = funity / 1e3
  let phase_margin_deg = 180 + phase_at - phase_deg[0]
  echo "loop_gain_dc_db_vb$vbmv = $&loop_gain_dc_db"
  echo "unity_khz_vb$vbmv = $&unity_khz"
  echo "phase_margin_deg_vb$vbmv = $&phase_margin_deg"
end

.endc
.end
