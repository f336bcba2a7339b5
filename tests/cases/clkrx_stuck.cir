* Clock receiver measures, ck_rx never switches
.param vdd=1.2 period=2.5n step=1p
Vdd vdd 0 {vdd}
Vvbp vbp 0 0.5
Vckp ckp 0 pulse(0 0.4 200p 100p 100p 1150p 2500p)
Vckn ckn 0 pulse(0.4 0 200p 100p 100p 1150p 2500p)
Vrx ck_rx 0 0
Rload vdd 0 4k
.end
