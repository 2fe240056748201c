* bias_out: run in a folder holding corner.spice and .spiceinit, ngspice -b bias_out.sp
* ------------------------------------------------------------------------------------------------
* bias_out.sp: output currents over load voltage and supply, vcm, bias current
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/bias.sp
.option itl1=500

* ---- supply and bench current ----
vdd   vdd   0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 10u

* ---- receiving diodes, ib11 swept through a source instead ----
xd1   ib1  ib1  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd2   ib2  ib2  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd3   ib3  ib3  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd4   ib4  ib4  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd5   ib5  ib5  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd6   ib6  ib6  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd7   ib7  ib7  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd8   ib8  ib8  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd9   ib9  ib9  0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xd10  ib10 ib10 0 0 sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vout  ib11 0 0.9

xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcm vdd 0 bias

.control
let worst = 0
let vcm_low = 10
let vcm_high = 0

* at the corner's supply
op
let iout_ua = 1e6*i(vout)
let idiode_ua = 1e6*@n.xd1.nsg13_hv_nmos[ids]
let vdiode = v(ib1)
let ibias_ua = -1e6*i(vdd) - 11*iout_ua
echo "vcm = $&v(vcm)"
echo "iout_ua = $&iout_ua"
echo "idiode_ua = $&idiode_ua"
echo "vdiode = $&vdiode"
echo "ibias_ua = $&ibias_ua"
set nominal = "$&iout_ua"

* over the receiving diode's range and the supply range
foreach supply 3.0 3.3 3.6
  alter vdd dc = $supply
  alter vbench dc = $supply
  dc vout 0.6 1.2 0.05
  let dev = 100*abs(1e6*i(vout)/$nominal - 1)
  let top = maximum(dev)
  if top > worst
    let worst = top
  end
  if v(vcm)[0] < vcm_low
    let vcm_low = v(vcm)[0]
  end
  if v(vcm)[0] > vcm_high
    let vcm_high = v(vcm)[0]
  end
end
echo "iout_spread_pct = $&worst"
echo "vcm_min = $&vcm_low"
echo "vcm_max = $&vcm_high"
.endc
.end
