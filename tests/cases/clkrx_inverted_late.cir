* Clock receiver measures, ck_rx inverted and late
* ck_rx falls 900 ps after ckp rises and rises 800 ps after ckp falls, so each ck_rx edge
* leads the ckp edge of the same sense by 350 to 450 ps.
.param vdd=1.2 period=2.5n step=1p
Vdd vdd 0 {vdd}
Vvbp vbp 0 0.5
Vckp ckp 0 pulse(0 0.4 200p 100p 100p 1150p 2500p)
Vckn ckn 0 pulse(0.4 0 200p 100p 100p 1150p 2500p)
Vrx ck_rx 0 pulse({vdd} 0 1140p 20p 20p 1130p 2500p)
Rload vdd 0 4k
.end
