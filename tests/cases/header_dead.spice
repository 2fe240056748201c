* dead stand-in header: capacitors at 1e-4 of nominal, so no corner falls inside the sweep
.option seed=1
.temp 27
.param vdd=3.3
.param vddd=1.2
.param standin_cap_scale=1e-4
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
