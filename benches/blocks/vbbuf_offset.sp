* vbbuf_offset.sp: run `ngspice -b benches/blocks/vbbuf_offset.sp` from a folder with corner.spice and .spiceinit
* ------------------------------------------------------------------------------------------------
* vbbuf_offset.sp: buffer offset at codes 0, 16 and 31, unity gain
* ------------------------------------------------------------------------------------------------
.include corner.spice
.include cells/vbbuf.sp
.option itl1=500

* ---- supply, bias and input at the tt tap voltages ----
vdd    vdd   0 {vdd}
vbias  vbias 0 {vdd}
ib     vbias ib 10u
vin    in    0 0.4777

* ---- buffer at unity gain; vb gates and wire, estimated ----
xbuf   in    out   out   ib    vdd   0     vbbuf
cload  out   0     0.3p

.control
op
let offset16_mv = 1e3*(v(out) - v(in))
let idd_ua = -1e6*i(vdd)
let ibuf_ua = idd_ua + 10
echo "offset16_mv = $&offset16_mv"
echo "idd_ua = $&idd_ua"
echo "ibuf_ua = $&ibuf_ua"

alter vin dc = 0.3696
op
let offset0_mv = 1e3*(v(out) - v(in))
echo "offset0_mv = $&offset0_mv"

alter vin dc = 0.6076
op
let offset31_mv = 1e3*(v(out) - v(in))
echo "offset31_mv = $&offset31_mv"
.endc
.end
