* Reference measures, vref stays at ground
.param vdd=1.2 period=2.5n
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Vref vref 0 0
.end
