* Reference measures, spike at the code change
* vref spikes to 100 mV above the tap for 200 ps at 260 ns, then steps to the code 31 tap
* with a time constant of 20 ns: settle_ns = 140.
.param vdd=1.2 period=2.5n
.param tap16={16*vdd/96} tap4={4*vdd/96} tap31={31*vdd/96}
.param up=0 down=0
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Bheld held 0 v = time < 100n ? tap16 + 0 : (time < 240n ? tap4 + 0 : (time < 260n ? 0 : tap31 * (1 - exp(-(time - 260n) / 20n))))
Vspike vref spiked pulse(0 {tap31 + 0.1} 260n 50p 50p 200p 1u)
Vup up 0 pulse(0 {up} 2.5n 100p 100p 200p {period})
Vdown down 0 pulse(0 {-down} 3.75n 100p 100p 200p {period})
Bkick spiked held v = (v(up) + v(down)) * (time < 239n ? 1 : 0)
.end
