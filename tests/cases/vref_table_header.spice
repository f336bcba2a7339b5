* Stand-in header for the vref table tests, 1.2 V
.param vdd=1.2
