* ------------------------------------------------------------------------------------------------
* fixture.sp: source, code drivers and load around the IP
* ------------------------------------------------------------------------------------------------
* the deck gives the supplies vdd and vddd, the signal source on node sig (volts differential),
* the code sources on d0s..d4s and the mode source on tracks

* ---- bias current from a bench supply ----
vbench vbench 0 {vdd}
ibias  vbench ibias 10u

* ---- transmit DAC: differential about vcm, 500 ohm a leg ----
bsrcp  srcp 0 v = v(vcm) + 0.5*v(sig)
bsrcn  srcn 0 v = v(vcm) - 0.5*v(sig)
rsrcp  srcp inp 500
rsrcn  srcn inn 500

* ---- code and mode inputs through 1 kOhm ----
rd0    d0s d0 1k
rd1    d1s d1 1k
rd2    d2s d2 1k
rd3    d3s d3 1k
rd4    d4s d4 1k
rtrack tracks track 1k

* ---- line-driver input, 2 pF a side ----
cloadp outp 0 2p
cloadn outn 0 2p

* ---- the IP ----
xip    inp inn outp outn d0 d1 d2 d3 d4 track ibias vcm vdd vddd 0 waitra
