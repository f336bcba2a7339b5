* Reference measures, kicks below the taps
* Codes 16 and 4 sit 0.5 mV and 2 mV below their taps, and the clock kicks vref 1.5 mV up
* and 3 mV down in each cycle: error16_mv = 3.5, error4_mv = 5, error_mv = 5,
* ripple_mv = 4.5. From 260 ns vref steps towards 0.5 mV below the code 31 tap with a
* time constant of 30 ns: settle_ns = 210. The ladder draws 30 uA, and the step draws
* 20 uA more that decays with 20 ns: ladder_ua = 30.
.param vdd=1.2 period=2.5n
.param tap16={16*vdd/96} tap4={4*vdd/96} tap31={31*vdd/96}
.param up=1.5m down=3m
Vdd vdd 0 {vdd}
Rladder vdd 0 40k
Icharge vdd 0 exp(0 20u 260n 10p 260.01n 20n)
Bheld held 0 v = time < 100n ? tap16 - 0.5m : (time < 240n ? tap4 - 2m : (time < 260n ? 0 : (tap31 - 0.5m) * (1 - exp(-(time - 260n) / 30n))))
Vup up 0 pulse(0 {up} 2.5n 100p 100p 200p {period})
Vdown down 0 pulse(0 {-down} 3.75n 100p 100p 200p {period})
Bkick vref held v = (v(up) + v(down)) * (time < 239n ? 1 : 0)
.end
