* dead stand-in header: capacitors at 1e-4 of nominal, so no corner falls inside the sweep
.option seed=1
.temp 27
.param vdd=3.3
.param vddd=1.2
.param standin_cap_scale=1e-4
.param standin_a3=2.25
.param standin_cm1=3m
.param standin_cm2=-7m
