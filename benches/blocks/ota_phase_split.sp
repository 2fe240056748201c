* ota_phase_split.sp: run `ngspice -b benches/blocks/ota_phase_split.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* ota_phase_split.sp: phase of G and of the quad's gate drives at 1.5 MHz
* ------------------------------------------------------------------------------------------------
* The ota and cmfb are the extracted ones that the filter simulates (make layout), under the
* filter's load as in the ota_phase bench. Phases are at 1.5 MHz against 10 kHz: G is the
* short-circuit output current over the pin voltage, high and low are the differential voltages
* on the quad's high and low gates over the pin voltage.
.include corner.spice
.include build/layout/ota.spice
.include build/layout/cmfb.spice
.option method=gear reltol=1e-6 klu rshunt=1e12

* ------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------
vdd       vdd    0      {vdd}
vcmsrc    vcm    0      1.0
vvb       vb     0      0.30
ibdut     vdd    ibdut  10u
ibcmfb    vdd    ibcmfb 10u
ibnext    vdd    ibnext 10u
ibnextcm  vdd    ibnextcm 10u

* ------------------------------------------------------------------------------------------------
* One ota, inputs through 500 ohm a leg, outputs shorted, loaded by its cmfb and the next ota
* ------------------------------------------------------------------------------------------------
vdiff     diff   0      dc 0 ac 1
einp      srcp   vcm    diff   0      0.5
einn      srcn   vcm    diff   0      -0.5
rsrcp     srcp   inp    500
rsrcn     srcn   inn    500
vsoutp    outp   poutp  dc 0
vsoutn    outn   poutn  dc 0
xdut      inp    inn    poutp  poutn  vb     cmc    ibdut  vdd    0      ota
vshort    outp   outn   dc 0
xcmfb     outp   outn   vcm    cmc    ibcmfb vdd    0      cmfb
cloadp    outp   0      2p
cloadn    outn   0      2p
xnext     outp   outn   nextp  nextn  vb     nextcmc ibnext vdd   0      ota
xnextcmfb nextp  nextn  vcm    nextcmc ibnextcm vdd  0      cmfb
cnextp    nextp  0      2p
cnextn    nextn  0      2p

.control

* ------------------------------------------------------------------------------------------------
* vb from 0.30 to 0.78 V; 1 TOhm node shunts let gmin stepping find each operating point
* ------------------------------------------------------------------------------------------------
foreach vbmv 300 360 470 610 780
  let vbnow = $vbmv / 1000
  alter vvb dc = $&vbnow
  op
  let vo = v(xdut.highp) - v(xdut.lowp)
  let shift_mv = vo * 1000
  echo "shift_mv_vb$vbmv = $&shift_mv"
  ac lin 3 10k 1.5meg
  let vin = v(inp) - v(inn)
  let g = (i(vsoutn) - i(vsoutp)) / 2 / vin
  let high = (v(xdut.highp) - v(xdut.highn)) / vin
  let low = (v(xdut.lowp) - v(xdut.lown)) / vin
  let gdeg = 180 / pi * ph(g)
  let highdeg = 180 / pi * ph(high)
  let lowdeg = 180 / pi * ph(low)
  let gus = mag(g) * 1e6
  let g_us = gus[0]
  let g_deg = gdeg[2] - gdeg[0]
  let high_deg = highdeg[2] - highdeg[0]
  let low_deg = lowdeg[2] - lowdeg[0]
  let lag_deg = high_deg - low_deg
  echo "g_us_vb$vbmv = $&g_us"
  echo "g_deg_vb$vbmv = $&g_deg"
  echo "high_deg_vb$vbmv = $&high_deg"
  echo "low_deg_vb$vbmv = $&low_deg"
  echo "low_lag_deg_vb$vbmv = $&lag_deg"
end

.endc
.end
