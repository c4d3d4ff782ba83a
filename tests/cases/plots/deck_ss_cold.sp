* run at ss, 1.62 V, 0 C, res high, cap high
.temp 0
.param vdd=1.62
