* Reference measures, vref stays at ground
.param vdd=1.2 period=2.5n
.param tap16={16*vdd/96} tap4={4*vdd/96} tap31={31*vdd/96}
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Vref vref 0 0
.end
