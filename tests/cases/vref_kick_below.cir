* Reference measures, kick below the tap
* vref steps at 10 ns towards 0.5 mV below the code 31 tap with a time constant of 30 ns:
* settle_ns = 210. From 390 ns the clock kicks it 1.5 mV up and 3 mV down in each cycle:
* error_mv = 3.5, ripple_mv = 4.5. The ladder draws 30 uA, and the step draws 20 uA
* more that decays with 20 ns: ladder_ua = 30.
.param vdd=1.2 period=2.5n
.param tap={31*vdd/96} level={tap - 0.5m} tau=30n
Vdd vdd 0 {vdd}
Rladder vdd 0 40k
Icharge vdd 0 exp(0 20u 10n 10p 10.01n 20n)
Bsettle settled 0 v={level * (1 - exp(-max(time - 10n, 0) / tau))}
Vup vref kicked pulse(0 1.5m 390.5n 100p 100p 200p {period})
Vdown kicked settled pulse(0 -3m 391.75n 100p 100p 200p {period})
.end
