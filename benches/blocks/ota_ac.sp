* ota_ac.sp: run `ngspice -b benches/blocks/ota_ac.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* ota_ac.sp: excess phase, dc gain and input noise of one ota
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp
.include cells/cmfb.sp

.param vbias = 0.4777

* ------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------
* The ota under noise has its own supply source, so its current is read alone.
vdd       vdd    0      {vdd}
vddota    vddota 0      {vdd}
vcmsrc    vcm    0      1.0
ibdut     vdd    ibdut  10u
ibcmfb    vdd    ibcmfb 10u
ibnext    vdd    ibnext 10u
ibnextcm  vdd    ibnextcm 10u
ibopen    vdd    ibopen 10u
ibopencm  vdd    ibopencm 10u
ibonext   vdd    ibonext 10u
ibonextcm vdd    ibonextcm 10u
vvb       vbsrc  0      {vbias}
rvb       vbsrc  vb     1k

* ------------------------------------------------------------------------------------------------
* Shorted outputs: transconductance phase and noise
* ------------------------------------------------------------------------------------------------
* The source resistors are noiseless, so the noise figure is the ota's own.
vdiff     diff   0      dc 0 ac 1
einp      srcp   vcm    diff   0      0.5
einn      srcn   vcm    diff   0     -0.5
rsrcp     srcp   inp    500    noisy=0
rsrcn     srcn   inn    500    noisy=0
xdut      inp    inn    outp   outn   vb     cmc    ibdut  vddota 0      ota
xcmfb     outp   outn   vcm    cmc    ibcmfb vdd    0      cmfb
vshort    outp   outn   0
cloadp    outp   0      2p
cloadn    outn   0      2p
xnext     outp   outn   nextp  nextn  vb     nextcmc ibnext vdd   0      ota
xnextcmfb nextp  nextn  vcm    nextcmc ibnextcm vdd  0      cmfb
cnextp    nextp  0      2p
cnextn    nextn  0      2p

* 1 V per mA of output current, for .noise
hsense    sense  0      vshort 1k
rsense    sense  0      1g     noisy=0

* ------------------------------------------------------------------------------------------------
* Open outputs: dc gain, the product G Rout
* ------------------------------------------------------------------------------------------------
vodiff    odiff  0      dc 0 ac 1
eoinp     osrcp  vcm    odiff  0      0.5
eoinn     osrcn  vcm    odiff  0     -0.5
rosrcp    osrcp  oinp   500
rosrcn    osrcn  oinn   500
xopen     oinp   oinn   ooutp  ooutn  vb     ocmc   ibopen vdd    0      ota
xopencmfb ooutp  ooutn  vcm    ocmc   ibopencm vdd  0      cmfb
coloadp   ooutp  0      2p
coloadn   ooutn  0      2p
xonext    ooutp  ooutn  onextp onextn vb     onextcmc ibonext vdd  0      ota
xonextcmfb onextp onextn vcm   onextcmc ibonextcm vdd 0     cmfb
conextp   onextp 0      2p
conextn   onextn 0      2p

.control

* ------------------------------------------------------------------------------------------------
* Supply current at the rest point
* ------------------------------------------------------------------------------------------------
op
let idd_ota_ua = -i(vddota) * 1e6
print idd_ota_ua

* ------------------------------------------------------------------------------------------------
* Transconductance phase and dc gain at the ends of vb and at code 16
* ------------------------------------------------------------------------------------------------
* f45 is where the excess phase reaches -45 degrees, the second pole that the model carries.
foreach vbmv 300 478 770
  let vbnow = $vbmv / 1000
  alter vvb dc = $&vbnow
  ac dec 40 1k 1g
  let gm = i(vshort)
  let gm_us = mag(gm[0]) * 1e6
  let excess_deg = 180 / pi * cph(gm)
  meas ac excess_1p5meg find excess_deg at=1.5meg
  meas ac f45 when excess_deg = -45
  let f45_mhz = f45 / 1e6
  let gain = mag(v(ooutp) - v(ooutn))
  let g_rout = gain[0]
  echo "gm_us_vb$vbmv = $&gm_us"
  echo "excess_deg_1p5meg_vb$vbmv = $&excess_1p5meg"
  echo "f45_mhz_vb$vbmv = $&f45_mhz"
  echo "g_rout_vb$vbmv = $&g_rout"
end

* ------------------------------------------------------------------------------------------------
* Input noise at code 16, 10 kHz to 1.5 MHz
* ------------------------------------------------------------------------------------------------
alter vvb dc = 0.4777
noise v(sense) vdiff lin 150 10k 1.5meg
let noise_avg_nv = inoise_total / sqrt(1.49e6) * 1e9
print noise_avg_nv
setplot previous
let noise_10k_nv = inoise_spectrum[0] * 1e9
let noise_100k_nv = inoise_spectrum[9] * 1e9
let noise_1meg_nv = inoise_spectrum[99] * 1e9
print noise_10k_nv noise_100k_nv noise_1meg_nv

.endc
.end
