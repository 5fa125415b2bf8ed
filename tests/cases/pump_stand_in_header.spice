* stand-in header at mos_tt
.param vdd=1.8
.temp 27
