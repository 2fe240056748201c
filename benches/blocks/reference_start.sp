* reference_start: run in a folder holding corner.spice and .spiceinit, ngspice -b reference_start.sp
* ------------------------------------------------------------------------------------------------
* reference_start.sp: start-up of the constant-gm reference, three cases
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/dac.sp
* Backward Euler: the reference snaps on during the slow ramp, and second-order gear stalls the
* timestep there; trap stopped with 'timestep too small' at node vdd near vdd = 1.1 V at the
* crossings ss -40 C 3.6 V, ss with bcs passives and ff with wcs passives
.option method=gear maxord=1 reltol=1e-4 itl1=500

* ---- supplies: level times a normalised ramp, 1 ohm source, 100 pF decoupling ----
vlevel level 0 {vdd}
vlevd  levd  0 {vddd}
vramp  ramp  0 pwl(0 1 1 1)
vrampd rampd 0 pwl(0 1 1 1)
bsup   sup   0 v = v(level)*v(ramp)
bsupd  supd  0 v = v(levd)*v(rampd)
rsup   sup   vdd  1
rsupd  supd  vddd 1
cdec   vdd   0 100p
cdecd  vddd  0 100p

* ---- code 16 ----
rd0   d0 0 1k
rd1   d1 0 1k
rd2   d2 0 1k
rd3   d3 0 1k
rd4   vddd d4 1k

xdac  d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
cin   vdac 0 0.2p

* ---- hold switches: nMOS gates at vss, pMOS gate at vdd, released at t = 0 ----
vhold hold 0 pwl(0 0 1 0)
shn   xdac.vn 0   hold 0 hold
shc   xdac.vc 0   hold 0 hold
shp   xdac.vp vdd hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set noaskquit
* settled value from the operating point at full supply
op
let final = v(xdac.t31)
let iref_ua = 1e6*@n.xdac.xm1.nsg13_hv_nmos[ids]
let kick_pct = 100*@n.xdac.xkick.nsg13_hv_nmos[ids]/@n.xdac.xm1.nsg13_hv_nmos[ids]
let pull_pct = 100*@n.xdac.xsu3.nsg13_hv_pmos[ids]/@n.xdac.xm1.nsg13_hv_nmos[ids]
set final = "$&final"
echo "iref_ua = $&iref_ua"
echo "kick_pct = $&kick_pct"
echo "pullup_pct = $&pull_pct"

* case 1: full supply, released from zero current
alter @vhold[pwl] = [ 0 1 1n 0 ]
tran 5n 20u
let err = abs(v(xdac.t31)/$final - 1)
meas tran t_hold when err=0.01 cross=last
let late = abs(v(xdac.t31)[length(time)-1]/$final - 1)
let t_hold_us = 1e6*t_hold
if late < 0.01
  echo "start_hold_us = $&t_hold_us"
end

* case 2: 10 us supply ramp
alter @vhold[pwl] = [ 0 0 1 0 ]
alter @vramp[pwl] = [ 0 0 10u 1 ]
alter @vrampd[pwl] = [ 0 0 10u 1 ]
tran 10n 40u
let err = abs(v(xdac.t31)/$final - 1)
meas tran t_ramp when err=0.01 cross=last
let late = abs(v(xdac.t31)[length(time)-1]/$final - 1)
let t_ramp_us = 1e6*t_ramp
if late < 0.01
  echo "start_ramp10u_us = $&t_ramp_us"
end

* case 3: 10 ms ramp of vdd, no capacitive kick
* vddd is held up here because the level-shifter latches snapping mid-ramp stall the timestep
alter @vramp[pwl] = [ 0 0 10m 1 ]
alter @vrampd[pwl] = [ 0 1 1 1 ]
tran 1u 12m 0 2u
let err = abs(v(xdac.t31)/$final - 1)
meas tran t_slow when err=0.01 cross=last
let late = abs(v(xdac.t31)[length(time)-1]/$final - 1)
let t_slow_ms = 1e3*t_slow
if late < 0.01
  echo "start_ramp10m_ms = $&t_slow_ms"
end
.endc
.end
