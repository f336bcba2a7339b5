* Offset of a stand-in latch above the search range
* q1 switches 44 mV above vref, q2 7.4 mV below it.
.param vdd=1.2
.param offset1=44m hysteresis1=0m
.param offset2=-7.4m hysteresis2=0m

* clock and test bits as in the bench
Vvref vref 0 0.2
Vck ck_dl 0 pulse(0 1.2 1.2n 100p 100p 1.15n 2.5n)
Vpat pat 0 pwl(0 0 5.575n 0 5.675n 0.4)
Vwin1 win1 0 pwl(0 0 3.075n 0 3.175n 1 4.325n 1 4.425n 0)
Vwin2 win2 0 pwl(0 0 4.325n 0 4.425n 1 5.575n 1 5.675n 0)
Vwin3 win3 0 pwl(0 0 8.075n 0 8.175n 1 9.325n 1 9.425n 0)
Vwin4 win4 0 pwl(0 0 9.325n 0 9.425n 1 10.575n 1 10.675n 0)
Vlev1 lev1 0 0.2
Vlev2 lev2 0 0.2
Vlev3 lev3 0 0.2
Vlev4 lev4 0 0.2
Bdin din 0 v = v(pat) * (1 - v(win3) - v(win4)) + v(win1) * v(lev1) + v(win2) * v(lev2) + v(win3) * v(lev3) + v(win4) * v(lev4)

* compare din with vref, moved by half the hysteresis against the held output
Bdiff1 diff1 0 v = v(din) - v(vref) - offset1 - hysteresis1 * (0.5 - v(q1) / vdd)
Bdiff2 diff2 0 v = v(din) - v(vref) - offset2 - hysteresis2 * (0.5 - v(q2) / vdd)
Acompare [diff1 diff2] [data1 data2] compare
.model compare adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* q1 samples as ck_dl rises, q2 as it falls
Aclock [ck_dl] [clock] clock
.model clock adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ainvert clock clockb invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
Aflop1 data1 clock null null out1 out1b flop
Aflop2 data2 clockb null null out2 out2b flop
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=300p fall_delay=300p ic=0)
Aout1 [out1] [q1] output
Aout2 [out2] [q2] output
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.end
