* Reference measures, spike at the code change
* vref spikes to 100 mV above the tap for 200 ps at 10 ns, then steps to the code 31 tap
* with a time constant of 20 ns: settle_ns = 140.
.param vdd=1.2 period=2.5n
.param tap={31*vdd/96} tau=20n
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Bsettle settled 0 v={tap * (1 - exp(-max(time - 10n, 0) / tau))}
Vspike vref settled pulse(0 {tap + 0.1} 10n 50p 50p 200p 1u)
.end
