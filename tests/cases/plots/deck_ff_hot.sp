* run at ff, 1.98 V, 85 C, res low, cap low
.temp 85
.param vdd=1.98
