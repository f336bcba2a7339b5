* Reference measures, kicks above the taps
* Codes 16 and 4 sit 1 mV and 0.5 mV above their taps, and the clock kicks vref 3 mV up
* and 1 mV down in each cycle: error16_mv = 4, error4_mv = 3.5, error_mv = 4,
* ripple_mv = 4. From 260 ns vref steps towards 1 mV above the code 31 tap with a time
* constant of 20 ns, so it settles to seven time constants at 400 ns: settle_ns = 140.
* The ladder draws 25 uA: ladder_ua = 25.
.param vdd=1.2 period=2.5n
.param tap16={16*vdd/96} tap4={4*vdd/96} tap31={31*vdd/96}
.param up=3m down=1m
Vdd vdd 0 {vdd}
Rladder vdd 0 48k
Bheld held 0 v = time < 100n ? tap16 + 1m : (time < 240n ? tap4 + 0.5m : (time < 260n ? 0 : (tap31 + 1m) * (1 - exp(-(time - 260n) / 20n))))
Vup up 0 pulse(0 {up} 2.5n 100p 100p 200p {period})
Vdown down 0 pulse(0 {-down} 3.75n 100p 100p 200p {period})
Bkick vref held v = (v(up) + v(down)) * (time < 239n ? 1 : 0)
.end
