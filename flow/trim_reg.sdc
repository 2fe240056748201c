# ------------------------------------------------------------------------------------------------
# trim_reg.sdc: timing constraints of the trim register
# ------------------------------------------------------------------------------------------------
current_design trim_reg

# ---- clock, 50 MHz ----
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- ports, a fifth of the period outside ----
set io_share 0.2
set io_delay [expr {$clk_period * $io_share}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {load d[*] rst_n}]
set_load 0.01 [get_ports {code[*]}]

set_input_delay  $io_delay -clock clk [get_ports {load d[*]}]
set_output_delay $io_delay -clock clk [get_ports {code[*]}]

# rst_n asserts asynchronously, but its release comes from the clock domain: it keeps an input
# delay so that recovery and removal are checked at every reset pin
set_input_delay  $io_delay -clock clk [get_ports rst_n]
