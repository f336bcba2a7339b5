* Reference measures, vref never settles
* vref ramps from 10 ns and passes the code 31 tap at 310 ns.
.param vdd=1.2 period=2.5n
.param tap={31*vdd/96}
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Vref vref 0 pwl(0 0 10n 0 310n {tap} 400n {1.3 * tap})
.end
