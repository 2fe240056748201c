Waitra core_thd: one drawn ota with its cmfb on one ladder node, THD at 300 kHz
* ------------------------------------------------------------------------------------------------
* core_thd.sp: distortion of the extracted ota and cmfb alone
* ------------------------------------------------------------------------------------------------
* The post script (waitra.core) takes THD of v(outp) - v(outn) over whole periods after settling.

* ---- conditions ----
.param vcm    = 1.0
.param vbcode = {0.3632*pwr(1.68, 16/31)}
.param fsig   = 300k
.param rate   = 12meg
.param edge   = 5n
.param peak   = 0.15

* ---- supplies, vb at code 16 and a bench current for each block ----
vdd    vdd  0 {vdd}
vvcm   vcm  0 {vcm}
vvb    vb   0 {vbcode}
iota   vdd  ibota 10u
icmfb  vdd  ibcmfb 10u

* ---- transmit DAC: 12 MS/s staircase with 5 ns edges, 500 ohm a leg ----
* Sample n holds peak sin(2 pi fsig n / rate) from n / rate; each step is a linear edge.
bsig   sig  0 v = peak*(sin(6.283185307179586*fsig*floor(time*rate)/rate)*min((time - floor(time*rate)/rate)/edge, 1)
+             + sin(6.283185307179586*fsig*max(floor(time*rate) - 1, 0)/rate)*(1 - min((time - floor(time*rate)/rate)/edge, 1)))
bsrcp  srcp 0 v = v(vcm) + 0.5*v(sig)
bsrcn  srcn 0 v = v(vcm) - 0.5*v(sig)
rsrcp  srcp inp 500
rsrcn  srcn inn 500

* ---- the core ----
xota   inp  inn  outp outn vb cmc ibota vdd 0 ota
xcm    outp outn vcm  cmc  ibcmfb vdd 0 cmfb

* ---- ladder node: floating halves, 2 pF a side, 1/G termination ----
xcfa   outp outn cap_cmim w=42.3u l=42.3u
xcfb   outn outp cap_cmim w=42.3u l=42.3u
xcgp   outp 0    cap_cmim w=36.5u l=36.5u
xcgn   outn 0    cap_cmim w=36.5u l=36.5u
xterm  outp outn 0 rppd w=1u l=64.7u b=0

.control
set num_threads=1
tran 1n 23.3334u 0 2n
let outd = v(outp) - v(outn)
let outc = 0.5*(v(outp) + v(outn))
let ind  = v(inp) - v(inn)
wrdata core_out.txt outd outc ind
.endc
.end
