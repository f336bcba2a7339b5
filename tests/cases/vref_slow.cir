* Reference measures, slow settling
* vref steps at 10 ns to the code 31 tap with a time constant of 40 ns: settle_ns = 280.
.param vdd=1.2 period=2.5n
.param tap={31*vdd/96} tau=40n
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Bsettle vref 0 v={tap * (1 - exp(-max(time - 10n, 0) / tau))}
.end
