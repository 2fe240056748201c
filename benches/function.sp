Waitra function: whole IP from power-up, codes 16, 0 and 31 loaded in turn
* ------------------------------------------------------------------------------------------------
* function.sp: passband gain at 100 kHz after each code load
* ------------------------------------------------------------------------------------------------
* 10 us supply ramp with code 16, code 0 at 50 us, code 31 at 90 us; each code is judged over
* the last two tone periods before the next load (30-50, 70-90 and 110-130 us)
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp
.include benches/stimulus/stair_100k.sp

* ---- power-up ----
vdd    vdd  0 pwl(0 0 10u {vdd})
vddd   vddd 0 pwl(0 0 10u {vddd})

* ---- code loads, 5 ns edges ----
vd0    d0s  0 pwl(0 0 90u 0 90.005u {vddd})
vd1    d1s  0 pwl(0 0 90u 0 90.005u {vddd})
vd2    d2s  0 pwl(0 0 90u 0 90.005u {vddd})
vd3    d3s  0 pwl(0 0 90u 0 90.005u {vddd})
vd4    d4s  0 pwl(0 0 10u {vddd} 50u {vddd} 50.005u 0 90u 0 90.005u {vddd})

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sig) v(xip.vb)
tran 5n 130u 0 20n
wrdata function.dat v(outp)-v(outn) v(sig) v(xip.vb)
.endc
.end
