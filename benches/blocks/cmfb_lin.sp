* cmfb_lin.sp: run `ngspice -b benches/blocks/cmfb_lin.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* cmfb_lin.sp: output common mode against differential output swing
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp
.include cells/cmfb.sp

* The cmfb has its own supply source, so its current is read alone.
vdd       vdd    0      {vdd}
vddcm     vddcm  0      {vdd}
vcmsrc    vcm    0      1.0
ibdut     vdd    ibdut  10u
ibcmfb    vdd    ibcmfb 10u
vvb       vbsrc  0      0.4777
rvb       vbsrc  vb     1k

vdiff     diff   0      0
einp      srcp   vcm    diff   0      0.5
einn      srcn   vcm    diff   0     -0.5
rsrcp     srcp   inp    500
rsrcn     srcn   inn    500

* The differential load sets a dc output swing and leaves the common mode alone; 60 kOhm gives
* more than 200 mV per side at the lowest gm (ss_hot).
xdut      inp    inn    outp   outn   vb     cmc    ibdut  vdd    0      ota
xcmfb     outp   outn   vcm    cmc    ibcmfb vddcm  0      cmfb
rload     outp   outn   60k
cloadp    outp   0      2p
cloadn    outn   0      2p

.control
op
let idd_cmfb_ua = -i(vddcm) * 1e6
print idd_cmfb_ua
dc vdiff -0.3 0.3 0.005
let swing = (v(outp) - v(outn)) / 2
let cmshift_mv = ((v(outp) + v(outn)) / 2 - 1.0) * 1000
meas dc shift_plus find cmshift_mv when swing = 0.2
meas dc shift_minus find cmshift_mv when swing = -0.2
meas dc shift_rest find cmshift_mv when swing = 0
let cm_shift_mv_200 = max(abs(shift_plus - shift_rest), abs(shift_minus - shift_rest))
print shift_rest cm_shift_mv_200
.endc
.end
