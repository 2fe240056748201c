Waitra function: whole IP from power-up in tracking mode, codes 16, 15, 0, 31, 21 and 10 loaded through the trim register, then track 1 to 0 to 1 at code 10
* ------------------------------------------------------------------------------------------------
* function.sp: passband gain at 100 kHz after each code load and each mode change
* ------------------------------------------------------------------------------------------------
* The trim register (build/logic/trim_reg.sp, kit standard cells, make gates) holds the code from
* power-up. rst_n is held low through the 10 us supply ramp, so code 16 comes from its reset, and
* codes 15, 0, 31, 21 and 10 are clocked in at 60, 75, 90, 105 and 125 us, so every bit is set and
* cleared at least once. Each load is a burst of three clock edges with load asserted at the
* first, so the register must also hold its code over two edges at the corner's vddd. tracks
* rises with vddd, falls at 145 us and rises again at 160 us, with code 10 held. Each code and
* each mode is judged over the last tone period before the next change (50-60, 65-75, 80-90,
* 95-105, 115-125, 135-145, 150-160 and 170-180 us); the tracking loop's lock is read at the end
* of each period. The loop passes through its upper bound after power-up and locked at 35 us at
* tt and 50 us at ss_hot (startup deck, ramp10u), hence the first load at 60 us. At tt it locked
* within 3 to 10 us of each load and 8 us of the return to tracking, so codes 21 and 10 and the
* return get 20 us each, the others 15. The register's outputs drive the fixture's code nets
* d0s..d4s, so the fixture's 1 kOhm code resistors stand between the register and the IP's pins.
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp
.include benches/stimulus/stair_100k.sp
.include build/logic/trim_reg.sp

* ---- power-up ----
vdd    vdd  0 pwl(0 0 10u {vdd})
vddd   vddd 0 pwl(0 0 10u {vddd})

* ---- trim register and mode, inputs from the host through 1 kOhm with 5 ns edges ----
* The host's sources, vtrack on tracks among them, are generated (make stimulus). Each edge is cut
* into breakpoints 0.25 ns apart, so that ngspice crosses the cells' input thresholds in steps of
* 0.13 ns or less. Over one 5 ns ramp it took steps of 0.3 to 1 ns, a Newton iterate in the kit's
* models turned NaN there and the run stopped with 'timestep too small' (failures log, section 2).
xreg   clk rst_n load r0 r1 r2 r3 r4 d0s d1s d2s d3s d4s vddd 0 trim_reg
.include benches/stimulus/trim_loads.sp

rrst   rsts  rst_n 1k
rclk   clks  clk   1k
rload  loads load  1k
rr0    rs0   r0    1k
rr1    rs1   r1    1k
rr2    rs2   r2    1k
rr3    rs3   r3    1k
rr4    rs4   r4    1k

* 1 TOhm from every node to ground, as in every other filter bench: at ff_cold with vdd 3.0 V the
* ramp stopped with 'timestep too small' at 4.1 us, where the mode level shifter flips
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* code and mode: the string's Vd, the dac's tap of the held code and the lock nodes
save v(outp) v(outn) v(sig) v(xip.vb) v(vddd) v(d0s) v(d1s) v(d2s) v(d3s) v(d4s)
save v(xip.xtune.vdp) v(xip.xtune.vdn) v(xip.xdac.t10)
save v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)
* Backward Euler, as in the startup deck: second-order gear stops with 'timestep too small' on the
* supply ramp at ss_cold and ff_cold, where the node common modes swing while vdd is low.
option maxord=1
tran 5n 180u 0 20n
wrdata function.dat v(outp)-v(outn) v(sig) v(xip.vb) v(vddd) v(d0s) v(d1s) v(d2s) v(d3s) v(d4s) v(xip.xtune.vdp)-v(xip.xtune.vdn) v(xip.xdac.t10) v(xip.xtune.mop) v(xip.xtune.mon) v(xip.xtune.refnd) v(xip.xtune.refpd) v(xip.xtune.vint) v(xip.xtune.vint2) v(xip.xtune.vlo)
.endc
.end
