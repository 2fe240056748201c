* slow, stand-in header: capacitors 25 % above nominal, so code 16 gives 1.2 MHz
.option seed=1
.temp 27
.param vdd=3.0
.param vddd=1.08
.param standin_cap_scale=1.25
.param standin_a3=2.25
.param standin_cm1=3m
.param standin_cm2=-7m
.param standin_cap_tc=0
.param standin_lock_error=0.01
.param standin_lock_slope=0
.param standin_lock_reference=7.5
.param standin_lock_low=0.3
.param standin_lock_high=0.27
.param standin_loop_fu=100k
.param standin_loop_fp=200k
