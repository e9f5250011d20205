.temp 85
.param vdd=1.08
