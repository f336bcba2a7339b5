* Clock receiver measures, fall later than rise
* ckp crosses ckn rising at 0.25 ns and falling at 1.5 ns of each 2.5 ns cycle.
* ck_rx rises 180 ps and falls 330 ps after them, high for 1400 ps:
* delay_ps = 255, duty_error_pct = 6.0.
* 0.3 mA in 4 kohm and 2 mA for a fifth of each cycle: power_mw = 0.84.
.param vdd=1.2 period=2.5n step=1p
Vdd vdd 0 {vdd}
Vvbp vbp 0 0.5
Vckp ckp 0 pulse(0 0.4 200p 100p 100p 1150p 2500p)
Vckn ckn 0 pulse(0.4 0 200p 100p 100p 1150p 2500p)
Vrx ck_rx 0 pulse(0 {vdd} 420p 20p 20p 1380p 2500p)
Rload vdd 0 4k
Iload vdd 0 pulse(0 2m 300p 10p 10p 490p 2500p)
.end
