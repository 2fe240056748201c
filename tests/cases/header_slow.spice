* slow, stand-in header: capacitors 25 % above nominal, so code 16 gives 1.2 MHz
.option seed=1
.temp 27
.param vdd=3.0
.param vddd=1.08
.param standin_cap_scale=1.25
.param standin_a3=2.25
.param standin_cm1=3m
.param standin_cm2=-7m
