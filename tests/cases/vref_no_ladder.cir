* Reference measures, nothing draws from vdd
* As vref_kick_above.cir, with no ladder on vdd.
.param vdd=1.2 period=2.5n
.param tap={31*vdd/96} level={tap + 1m} tau=20n
Vdd vdd 0 {vdd}
Bsettle settled 0 v={level * (1 - exp(-max(time - 10n, 0) / tau))}
Vup vref kicked pulse(0 3m 390.5n 100p 100p 200p {period})
Vdown kicked settled pulse(0 -1m 391.75n 100p 100p 200p {period})
.end
