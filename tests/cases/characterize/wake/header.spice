* Stand-in header at the typical corner
.temp 27
.param vdd=1.2
.param vcm=0.7
