* Clock receiver measures, rise later than fall
* ck_rx rises 300 ps and falls 120 ps after ckp crosses ckn, high for 1070 ps:
* delay_ps = 210, duty_error_pct = 7.2.
* 0.5 mA in 2.4 kohm: power_mw = 0.6.
.param vdd=1.2 period=2.5n step=1p
Vdd vdd 0 {vdd}
Vvbp vbp 0 0.5
Vckp ckp 0 pulse(0 0.4 200p 100p 100p 1150p 2500p)
Vckn ckn 0 pulse(0.4 0 200p 100p 100p 1150p 2500p)
Vrx ck_rx 0 pulse(0 {vdd} 540p 20p 20p 1050p 2500p)
Rload vdd 0 2.4k
.end
