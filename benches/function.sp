Waitra function: whole IP from power-up, codes 16, 15, 0, 31, 21 and 10 loaded through the trim register
* ------------------------------------------------------------------------------------------------
* function.sp: passband gain at 100 kHz after each code load
* ------------------------------------------------------------------------------------------------
* The trim register (build/logic/trim_reg.sp, kit standard cells, make gates) holds the code from
* power-up. rst_n is held low through the 10 us supply ramp, so code 16 comes from its reset, and
* codes 15, 0, 31, 21 and 10 are clocked in at 40, 55, 70, 85 and 100 us, so every bit is set and
* cleared at least once. Each load is a burst of three clock edges with load asserted at the
* first, so the register must also hold its code over two edges at the corner's vddd. Each code
* is judged over the last tone period before the next load (30-40, 45-55, 60-70, 75-85, 90-100 and
* 105-115 us). The register's outputs drive the fixture's code nets d0s..d4s, so the fixture's
* 1 kOhm code resistors stand between the register and the IP's pins.
.include cells/ladder.sp
.include cells/waitra.sp
.include benches/fixture.sp
.include benches/stimulus/stair_100k.sp
.include build/logic/trim_reg.sp

* ---- power-up ----
vdd    vdd  0 pwl(0 0 10u {vdd})
vddd   vddd 0 pwl(0 0 10u {vddd})

* ---- trim register, inputs from the host through 1 kOhm with 5 ns edges ----
xreg   clk rst_n load r0 r1 r2 r3 r4 d0s d1s d2s d3s d4s vddd 0 trim_reg

vrst   rsts  0 pwl(0 0 12u 0 12.005u {vddd})
vclk   clks  0 pwl(0 0
+                  40u 0   40.005u {vddd}  40.05u {vddd}  40.055u 0   40.1u 0   40.105u {vddd}
+                  40.15u {vddd}  40.155u 0   40.2u 0   40.205u {vddd}  40.25u {vddd}  40.255u 0
+                  55u 0   55.005u {vddd}  55.05u {vddd}  55.055u 0   55.1u 0   55.105u {vddd}
+                  55.15u {vddd}  55.155u 0   55.2u 0   55.205u {vddd}  55.25u {vddd}  55.255u 0
+                  70u 0   70.005u {vddd}  70.05u {vddd}  70.055u 0   70.1u 0   70.105u {vddd}
+                  70.15u {vddd}  70.155u 0   70.2u 0   70.205u {vddd}  70.25u {vddd}  70.255u 0
+                  85u 0   85.005u {vddd}  85.05u {vddd}  85.055u 0   85.1u 0   85.105u {vddd}
+                  85.15u {vddd}  85.155u 0   85.2u 0   85.205u {vddd}  85.25u {vddd}  85.255u 0
+                  100u 0  100.005u {vddd} 100.05u {vddd} 100.055u 0  100.1u 0  100.105u {vddd}
+                  100.15u {vddd} 100.155u 0  100.2u 0  100.205u {vddd} 100.25u {vddd} 100.255u 0)
vload  loads 0 pwl(0 0
+                  39.95u 0  39.955u {vddd}  40.05u {vddd}  40.055u 0
+                  54.95u 0  54.955u {vddd}  55.05u {vddd}  55.055u 0
+                  69.95u 0  69.955u {vddd}  70.05u {vddd}  70.055u 0
+                  84.95u 0  84.955u {vddd}  85.05u {vddd}  85.055u 0
+                  99.95u 0  99.955u {vddd} 100.05u {vddd} 100.055u 0)

* d set 100 ns ahead of each load: 15, 0, 31, 21, 10
vr0    rs0   0 pwl(0 0 39.9u 0 39.905u {vddd} 54.9u {vddd} 54.905u 0 69.9u 0 69.905u {vddd} 99.9u {vddd} 99.905u 0)
vr1    rs1   0 pwl(0 0 39.9u 0 39.905u {vddd} 54.9u {vddd} 54.905u 0 69.9u 0 69.905u {vddd} 84.9u {vddd} 84.905u 0
+                  99.9u 0 99.905u {vddd})
vr2    rs2   0 pwl(0 0 39.9u 0 39.905u {vddd} 54.9u {vddd} 54.905u 0 69.9u 0 69.905u {vddd} 99.9u {vddd} 99.905u 0)
vr3    rs3   0 pwl(0 0 39.9u 0 39.905u {vddd} 54.9u {vddd} 54.905u 0 69.9u 0 69.905u {vddd} 84.9u {vddd} 84.905u 0
+                  99.9u 0 99.905u {vddd})
vr4    rs4   0 pwl(0 0 69.9u 0 69.905u {vddd} 99.9u {vddd} 99.905u 0)

rrst   rsts  rst_n 1k
rclk   clks  clk   1k
rload  loads load  1k
rr0    rs0   r0    1k
rr1    rs1   r1    1k
rr2    rs2   r2    1k
rr3    rs3   r3    1k
rr4    rs4   r4    1k

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sig) v(xip.vb) v(vddd) v(d0s) v(d1s) v(d2s) v(d3s) v(d4s)
* Backward Euler, as in the startup deck: second-order gear stops with 'timestep too small' on the
* supply ramp at ss_cold and ff_cold, where the node common modes swing while vdd is low.
option maxord=1
tran 5n 115u 0 20n
wrdata function.dat v(outp)-v(outn) v(sig) v(xip.vb) v(vddd) v(d0s) v(d1s) v(d2s) v(d3s) v(d4s)
.endc
.end
