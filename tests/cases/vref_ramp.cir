* Reference measures, vref never settles
* vref ramps from 260 ns and passes the code 31 tap at 560 ns.
.param vdd=1.2 period=2.5n
.param tap16={16*vdd/96} tap4={4*vdd/96} tap31={31*vdd/96}
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Bref vref 0 v = time < 100n ? tap16 : (time < 240n ? tap4 : (time < 260n ? 0 : tap31 * (time - 260n) / 300n))
.end
