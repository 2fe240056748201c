* ------------------------------------------------------------------------------------------------
* broken_cells.spice: stand-in cells without the trim and bias blocks
* ------------------------------------------------------------------------------------------------
* Test input only. The top level calls bias, dac, tune and vbbuf, which are not here, so ngspice
* must stop.

.subckt standin_gm inp inn out vb
bgm 0 out i = 60u * v(vb) / (0.3632 * pwr(1.68, 16 / 31)) * v(inp, inn)
.ends standin_gm
