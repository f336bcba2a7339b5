* Reference measures, kick above the tap
* vref steps at 10 ns towards 1 mV above the code 31 tap (31/96 of vdd) with a time
* constant of 20 ns, so it settles to seven time constants at 150 ns: settle_ns = 140.
* From 390 ns the clock kicks it 3 mV up and 1 mV down in each cycle:
* error_mv = 4, ripple_mv = 4. The ladder draws 25 uA: ladder_ua = 25.
.param vdd=1.2 period=2.5n
.param tap={31*vdd/96} level={tap + 1m} tau=20n
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Bsettle settled 0 v={level * (1 - exp(-max(time - 10n, 0) / tau))}
Vup vref kicked pulse(0 3m 390.5n 100p 100p 200p {period})
Vdown kicked settled pulse(0 -1m 391.75n 100p 100p 200p {period})
.end
