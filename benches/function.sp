Waitra function: whole IP from power-up, codes 16, 15, 0, 31, 21 and 10 loaded in turn
* ------------------------------------------------------------------------------------------------
* function.sp: passband gain at 100 kHz after each code load
* ------------------------------------------------------------------------------------------------
* 10 us supply ramp with code 16, then codes 15, 0, 31, 21 and 10 loaded at 40, 55, 70, 85 and
* 100 us, so every bit is set and cleared at least once. Each code is judged over the last tone
* period before the next load (30-40, 45-55, 60-70, 75-85, 90-100 and 105-115 us).
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp
.include benches/stimulus/stair_100k.sp

* ---- power-up ----
vdd    vdd  0 pwl(0 0 10u {vdd})
vddd   vddd 0 pwl(0 0 10u {vddd})

* ---- code loads, 5 ns edges ----
vd0    d0s  0 pwl(0 0 40u 0 40.005u {vddd} 55u {vddd} 55.005u 0 70u 0 70.005u {vddd} 100u {vddd} 100.005u 0)
vd1    d1s  0 pwl(0 0 40u 0 40.005u {vddd} 55u {vddd} 55.005u 0 70u 0 70.005u {vddd} 85u {vddd} 85.005u 0
+                 100u 0 100.005u {vddd})
vd2    d2s  0 pwl(0 0 40u 0 40.005u {vddd} 55u {vddd} 55.005u 0 70u 0 70.005u {vddd} 100u {vddd} 100.005u 0)
vd3    d3s  0 pwl(0 0 40u 0 40.005u {vddd} 55u {vddd} 55.005u 0 70u 0 70.005u {vddd} 85u {vddd} 85.005u 0
+                 100u 0 100.005u {vddd})
vd4    d4s  0 pwl(0 0 10u {vddd} 40u {vddd} 40.005u 0 70u 0 70.005u {vddd} 100u {vddd} 100.005u 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sig) v(xip.vb)
* Backward Euler, as in the startup deck: second-order gear stops with 'timestep too small' on the
* supply ramp at ss_cold and ff_cold, where the node common modes swing while vdd is low.
option maxord=1
tran 5n 115u 0 20n
wrdata function.dat v(outp)-v(outn) v(sig) v(xip.vb)
.endc
.end
