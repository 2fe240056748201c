* level_shift: run in a folder holding corner.spice and .spiceinit, ngspice -b level_shift.sp
* ------------------------------------------------------------------------------------------------
* level_shift.sp: level-shifter delay and vdac settling on a code step
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/dac.sp
.option method=gear reltol=1e-4 itl1=500

* ---- supplies ----
vdd   vdd  0 {vdd}
vddd  vddd 0 {vddd}

* ---- code step 15 to 16 and back, 5 ns edges through 1 kOhm ----
vstep step 0 pwl(0 0 1u 0 1.005u 1 3u 1 3.005u 0)
bup   up   0 v = v(vddd)*v(step)
bdown down 0 v = v(vddd)*(1 - v(step))
rc0   down d0 1k
rc1   down d1 1k
rc2   down d2 1k
rc3   down d3 1k
rc4   up   d4 1k

xdac  d0 d1 d2 d3 d4 vdac vpref vdd vddd 0 dac
cin   vdac 0 0.2p

.control
let worst = 0
let settle = 0
let pass = 0
while pass < 2
  if pass = 1
    * weakest pull-down against the strongest pull-up
    alter vdd dc = 3.6
    alter vddd dc = 1.08
  end
  tran 0.2n 5u
  let half = v(vdd)[0]/2
  let halfd = v(vddd)[0]/2
  meas tran r4 trig v(d4) val=halfd rise=1 targ v(xdac.h4) val=half rise=1
  meas tran f4 trig v(d4) val=halfd fall=1 targ v(xdac.h4) val=half fall=1
  meas tran r4b trig v(d4) val=halfd fall=1 targ v(xdac.h4b) val=half rise=1
  meas tran f4b trig v(d4) val=halfd rise=1 targ v(xdac.h4b) val=half fall=1
  meas tran r0 trig v(d0) val=halfd rise=1 targ v(xdac.h0) val=half rise=1
  meas tran f0 trig v(d0) val=halfd fall=1 targ v(xdac.h0) val=half fall=1
  meas tran r0b trig v(d0) val=halfd fall=1 targ v(xdac.h0b) val=half rise=1
  meas tran f0b trig v(d0) val=halfd rise=1 targ v(xdac.h0b) val=half fall=1
  let delay = vector(8)
  let delay[0] = r4
  let delay[1] = f4
  let delay[2] = r4b
  let delay[3] = f4b
  let delay[4] = r0
  let delay[5] = f0
  let delay[6] = r0b
  let delay[7] = f0b
  let worst_ns = 1e9*maximum(delay)
  * vdac within 1 mV of tap 16 after the step at 1 us
  meas tran v16 find v(vdac) at=2.9u
  let err = abs(v(vdac) - v16)
  meas tran tset when err=1m cross=last from=1u to=2.9u
  let settle_ns = 1e9*(tset - 1u)
  if pass = 0
    echo "ls_delay_ns = $&worst_ns"
    echo "vdac_settle_ns = $&settle_ns"
  else
    echo "ls_delay_weak_ns = $&worst_ns"
  end
  let pass = pass + 1
end
.endc
.end
