* Reference measures, nothing draws from vdd
* As vref_kick_above.cir, with no ladder on vdd.
.param vdd=1.2 period=2.5n
.param tap16={16*vdd/96} tap4={4*vdd/96} tap31={31*vdd/96}
.param up=3m down=1m
Vdd vdd 0 {vdd}
Bheld held 0 v = time < 100n ? tap16 + 1m : (time < 240n ? tap4 + 0.5m : (time < 260n ? 0 : (tap31 + 1m) * (1 - exp(-(time - 260n) / 20n))))
Vup up 0 pulse(0 {up} 2.5n 100p 100p 200p {period})
Vdown down 0 pulse(0 {-down} 3.75n 100p 100p 200p {period})
Bkick vref held v = (v(up) + v(down)) * (time < 239n ? 1 : 0)
.end
