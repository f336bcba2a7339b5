* Clock receiver measures, one extra pulse on ck_rx
* As clkrx_late_fall.cir, with a 100 ps pulse at 10.0 ns in the low phase of the third
* measured cycle.
.param vdd=1.2 period=2.5n step=1p
Vdd vdd 0 {vdd}
Vvbp vbp 0 0.5
Vckp ckp 0 pulse(0 0.4 200p 100p 100p 1150p 2500p)
Vckn ckn 0 pulse(0.4 0 200p 100p 100p 1150p 2500p)
Vrx ck_rx glitch pulse(0 {vdd} 420p 20p 20p 1380p 2500p)
Vglitch glitch 0 pwl(0 0 10n 0 10.02n {vdd} 10.1n {vdd} 10.12n 0)
Rload vdd 0 4k
.end
