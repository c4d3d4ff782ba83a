* run at tt, 1.8, 25 C
.temp 25
