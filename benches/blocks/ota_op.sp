* ota_op.sp: run `ngspice -b benches/blocks/ota_op.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* ota_op.sp: operating point and headroom of one ota at code 31
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/ota.sp
.include cells/cmfb.sp

* code 31 at tt; set vbias to the dac's code 31 at the corner under test
.param vbias = 0.6076

* ------------------------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------------------------
* The ota has its own supply source, so its current is read alone.
vdd       vdd    0      {vdd}
vddota    vddota 0      {vdd}
vcmsrc    vcm    0      1.0
ibdut     vdd    ibdut  10u
ibcmfb    vdd    ibcmfb 10u
ibnext    vdd    ibnext 10u
ibnextcm  vdd    ibnextcm 10u
vvb       vbsrc  0      {vbias}
rvb       vbsrc  vb     1k

* vin moves the inputs apart and vout the outputs, each by twice the swing per side
vin       diff   0      0
einp      srcp   vcm    diff   0      0.5
einn      srcn   vcm    diff   0     -0.5
rsrcp     srcp   inp    500
rsrcn     srcn   inn    500

* ------------------------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------------------------
xdut      inp    inn    outp   outn   vb     cmc    ibdut  vddota 0      ota
xcmfb     outp   outn   vcm    cmc    ibcmfb vdd    0      cmfb
vout      outp   outn   0
cloadp    outp   0      2p
cloadn    outn   0      2p

xnext     outp   outn   nextp  nextn  vb     nextcmc ibnext vdd   0      ota
xnextcmfb nextp  nextn  vcm    nextcmc ibnextcm vdd  0      cmfb
cnextp    nextp  0      2p
cnextn    nextn  0      2p

.control

* ------------------------------------------------------------------------------------------------
* Rest point
* ------------------------------------------------------------------------------------------------
set nlist = ( xib xtail xlegps xcasps xlegpf xlegcp xcndiode xm1a xm1b xm2a xm2b xm3a xm3b xm4a xm4b xncasp xoutsinkp xncasn xoutsinkn xshift.xlegamp xshift.xsinkp xshift.xsinkn xshift.xampa xshift.xampb xshift.xrefdiode )
set plist = ( xpfbias xcnfeed xpsdiode xcpdiode xfollowp xfollown xshift.xfeedp xshift.xfeedn xsrcp xpcasp xsrcn xpcasn xshift.xampfeeda xshift.xampfeedb xshift.xampfola xshift.xampfolb xshift.xampmira xshift.xampmirb xshift.xrefsrc )
let worst = vector(44) * 0 + 10
op
let idd_ota_ua = -i(vddota) * 1e6
let out_cm = v(outp)
let cmc = v(cmc)
let vb_rest = v(vb)
print idd_ota_ua out_cm cmc vb_rest
let tail = v(xdut.tail)
let high = v(xdut.highp)
let low = v(xdut.lowp)
let fold = v(xdut.foldp)
let cascode = v(xdut.casp)
let shift = v(xdut.xshift.shiftp)
print tail high low fold cascode shift
foreach dev $nlist
  let ids_ua = abs(@n.xdut.{$dev}.nsg13_hv_nmos[ids]) * 1e6
  let vds = abs(@n.xdut.{$dev}.nsg13_hv_nmos[vds])
  let vdsat = abs(@n.xdut.{$dev}.nsg13_hv_nmos[vdss])
  echo "rest_$dev = $&ids_ua uA, vds $&vds, vdsat $&vdsat"
end
foreach dev $plist
  let ids_ua = abs(@n.xdut.{$dev}.nsg13_hv_pmos[ids]) * 1e6
  let vds = abs(@n.xdut.{$dev}.nsg13_hv_pmos[vds])
  let vdsat = abs(@n.xdut.{$dev}.nsg13_hv_pmos[vdss])
  echo "rest_$dev = $&ids_ua uA, vds $&vds, vdsat $&vdsat"
end

* ------------------------------------------------------------------------------------------------
* Smallest vds - vdsat over the rest point and four swing cases
* ------------------------------------------------------------------------------------------------
* The inputs move by 75 mV and the outputs by 60 mV per side, in phase and in anti-phase.
foreach case 0 1 2 3 4
  if $case = 1
    alter vin dc = 0.15
    alter vout dc = 0.12
  end
  if $case = 2
    alter vin dc = -0.15
    alter vout dc = -0.12
  end
  if $case = 3
    alter vin dc = 0.15
    alter vout dc = -0.12
  end
  if $case = 4
    alter vin dc = -0.15
    alter vout dc = 0.12
  end
  op
  let idx = 0
  foreach dev $nlist
    let margin = abs(@n.xdut.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_nmos[vdss])
    if margin < worst[idx]
      let worst[idx] = margin
    end
    let idx = idx + 1
  end
  foreach dev $plist
    let margin = abs(@n.xdut.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$dev}.nsg13_hv_pmos[vdss])
    if margin < worst[idx]
      let worst[idx] = margin
    end
    let idx = idx + 1
  end
end
let idx = 0
foreach dev $nlist $plist
  let value = worst[idx]
  echo "margin_$dev = $&value"
  let idx = idx + 1
end
let margin_min = vecmin(worst)
print margin_min

.endc
.end
