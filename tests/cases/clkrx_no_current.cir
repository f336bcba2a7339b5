* Clock receiver measures, nothing draws from vdd
* As clkrx_late_fall.cir, with no load on vdd.
.param vdd=1.2 period=2.5n step=1p
Vdd vdd 0 {vdd}
Vvbp vbp 0 0.5
Vckp ckp 0 pulse(0 0.4 200p 100p 100p 1150p 2500p)
Vckn ckn 0 pulse(0.4 0 200p 100p 100p 1150p 2500p)
Vrx ck_rx 0 pulse(0 {vdd} 420p 20p 20p 1380p 2500p)
.end
