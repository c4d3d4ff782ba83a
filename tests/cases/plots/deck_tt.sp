* run at tt, 1.8 V, 25 C
.temp 25
.param vdd=1.8
