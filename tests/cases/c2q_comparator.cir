* Clock-to-Q of a stand-in comparator
* q1 answers the rising clock edges after 430 ps (rise) and 350 ps (fall), q2 the
* falling edges after 320 and 410 ps. Vref sits at 230 mV, so the data reaches
* it only when the measures place the base 20 mV below the run's own vref.
.param vdd=1.2

* clock and data as in the bench
Vvref vref 0 0.23
Vck ck_dl 0 pulse(0 1.2 2.45n 100p 100p 1.15n 2.5n)
Vdbase dbase 0 0.18
Vdstep din dbase pwl(0 0 3.9n 0 4n 0.04 8.9n 0.04 9n 0 15.15n 0 15.25n 0.04 20.15n 0.04 20.25n 0)

* Sample at sharp copies of the clock's mid-swing crossings, because an
* adc_bridge sees a crossing of ck_dl only at the next time point.
Vrise rise 0 pulse(0 1 2.5n 1f 1f 1.25n 2.5n)
Vfall fall 0 pulse(0 1 3.75n 1f 1f 1.25n 2.5n)
Aclock [rise fall] [clock1 clock2] clock
.model clock adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* compare din with vref
Bdiff diff 0 v = v(din) - v(vref)
Acompare [diff] [data] compare
.model compare adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* flip-flops, 12 ps of bridges and ramps on top of their own delays
Aflop1 data clock1 null null out1 out1b flop1
Aflop2 data clock2 null null out2 out2b flop2
.model flop1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=418p fall_delay=338p ic=0)
.model flop2 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=308p fall_delay=398p ic=0)
Aout [out1 out2] [q1 q2] output
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.end
