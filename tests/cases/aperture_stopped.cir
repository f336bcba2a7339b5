* Aperture of a stand-in sampler whose transient stops short
* The sampler is the one widest on q1 high bits. The transient stops when din
* crosses vref within 100 ps of q2's clock edge at 32.5 ns, as it can near a
* metastable decision. The stall node then has no solution.
.param vdd=1.2
.param outer1=50p middle1=50p inner1=50p hold1=20p offset1=40m
.param outer2=30p middle2=30p inner2=30p hold2=15p offset2=-20m

* clock and test bits as in the bench
Vvref vref 0 0.2
Vck ck_dl 0 pulse(0 1.2 1.2n 100p 100p 1.15n 2.5n)
Vback back 0 pwl(0 0 16.825n 0 16.925n 0.4 34.325n 0.4 34.425n 0 44.325n 0 44.425n 0.4)
Vtest1 t1 back pulse(0 0.4 3.075n 100p 100p 1.15n 1u)
Vtest2 t2 t1 pulse(0 0.4 6.825n 100p 100p 1.15n 1u)
Vtest3 t3 t2 pulse(0 0.4 10.575n 100p 100p 1.15n 1u)
Vtest4 t4 t3 pulse(0 0.4 14.325n 100p 100p 1.15n 1u)
Vtest5 t5 t4 pulse(0 -0.4 20.575n 100p 100p 1.15n 1u)
Vtest6 t6 t5 pulse(0 -0.4 24.325n 100p 100p 1.15n 1u)
Vtest7 t7 t6 pulse(0 -0.4 28.075n 100p 100p 1.15n 1u)
Vtest8 t8 t7 pulse(0 -0.4 31.825n 100p 100p 1.15n 1u)
Vtest9 t9 t8 pulse(0 0.4 38.075n 100p 100p 1.15n 1u)
Vtest10 t10 t9 pulse(0 0.4 41.825n 100p 100p 1.15n 1u)
Vtest11 t11 t10 pulse(0 -0.4 48.075n 100p 100p 1.15n 1u)
Vtest12 din t11 pulse(0 -0.4 51.825n 100p 100p 1.15n 1u)

* Sampling instants come from sharp sources rather than from ck_dl, because an
* adc_bridge sees a crossing only at the next time point. A sharp edge puts a
* time point exactly on the instant.
Vouter1 outer1 0 pulse(0 1 {1.25n - outer1} 1f 1f 1.2n 2.5n)
Vmiddle1 middle1 0 pulse(0 1 {1.25n - middle1} 1f 1f 1.2n 2.5n)
Vinner1 inner1 0 pulse(0 1 {1.25n - inner1} 1f 1f 1.2n 2.5n)
Vhold1 hold1 0 pulse(0 1 {1.25n + hold1} 1f 1f 1.2n 2.5n)
Vouter2 outer2 0 pulse(0 1 {2.5n - outer2} 1f 1f 1.2n 2.5n)
Vmiddle2 middle2 0 pulse(0 1 {2.5n - middle2} 1f 1f 1.2n 2.5n)
Vinner2 inner2 0 pulse(0 1 {2.5n - inner2} 1f 1f 1.2n 2.5n)
Vhold2 hold2 0 pulse(0 1 {2.5n + hold2} 1f 1f 1.2n 2.5n)
Aclock1 [outer1 middle1 inner1 hold1] [clock_outer1 clock_middle1 clock_inner1 clock_hold1] clock
Aclock2 [outer2 middle2 inner2 hold2] [clock_outer2 clock_middle2 clock_inner2 clock_hold2] clock
.model clock adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* Compare din with vref, the setup samples with an offset of their own. The
* offset moves the crossing of a 4 mV/ps edge by offset / (4 mV/ps), later for
* high bits and earlier for low bits. The comparators switch at 0.1 mV rather
* than 0, because a time point falls exactly at mid-swing of every edge.
Bdiff_setup1 diff_setup1 0 v = v(din) - v(vref) - offset1
Bdiff_setup2 diff_setup2 0 v = v(din) - v(vref) - offset2
Bdiff_hold diff_hold 0 v = v(din) - v(vref)
Acompare [diff_setup1 diff_setup2 diff_hold] [data_setup1 data_setup2 data_hold] compare
.model compare adc_bridge(in_low=0.1m in_high=0.1m rise_delay=1p fall_delay=1p)

* q1: the hold sample after the flip-flop's own delay, and 60, 60 and 80 ps
* more for each setup sample that disagrees with it
Abit_outer1 data_setup1 clock_outer1 null null bit_outer1 bit_outer1b sample
Abit_middle1 data_setup1 clock_middle1 null null bit_middle1 bit_middle1b sample
Abit_inner1 data_setup1 clock_inner1 null null bit_inner1 bit_inner1b sample
Abit_hold1 data_hold clock_hold1 null null bit_hold1 bit_hold1b sample
Anormal1 bit_hold1 normal1 normal1
Asame_outer1 [bit_outer1 bit_hold1] same_outer1 same
Adelay_outer1 normal1 late_outer1 extra60
Adiffer_outer1 same_outer1 differ_outer1 invert
Akeep_outer1 [same_outer1 normal1] keep_outer1 and
Aslow_outer1 [differ_outer1 late_outer1] slow_outer1 and
Aafter_outer1 [keep_outer1 slow_outer1] after_outer1 or
Asame_middle1 [bit_middle1 bit_hold1] same_middle1 same
Adelay_middle1 after_outer1 late_middle1 extra60
Adiffer_middle1 same_middle1 differ_middle1 invert
Akeep_middle1 [same_middle1 after_outer1] keep_middle1 and
Aslow_middle1 [differ_middle1 late_middle1] slow_middle1 and
Aafter_middle1 [keep_middle1 slow_middle1] after_middle1 or
Asame_inner1 [bit_inner1 bit_hold1] same_inner1 same
Adelay_inner1 after_middle1 late_inner1 extra80
Adiffer_inner1 same_inner1 differ_inner1 invert
Akeep_inner1 [same_inner1 after_middle1] keep_inner1 and
Aslow_inner1 [differ_inner1 late_inner1] slow_inner1 and
Aafter_inner1 [keep_inner1 slow_inner1] out1 or
Aout1 [out1] [q1] output
.model normal1 d_buffer(rise_delay=300p fall_delay=500p)

* q2: the hold sample after the flip-flop's own delay, and 60, 60 and 80 ps
* more for each setup sample that disagrees with it
Abit_outer2 data_setup2 clock_outer2 null null bit_outer2 bit_outer2b sample
Abit_middle2 data_setup2 clock_middle2 null null bit_middle2 bit_middle2b sample
Abit_inner2 data_setup2 clock_inner2 null null bit_inner2 bit_inner2b sample
Abit_hold2 data_hold clock_hold2 null null bit_hold2 bit_hold2b sample
Anormal2 bit_hold2 normal2 normal2
Asame_outer2 [bit_outer2 bit_hold2] same_outer2 same
Adelay_outer2 normal2 late_outer2 extra60
Adiffer_outer2 same_outer2 differ_outer2 invert
Akeep_outer2 [same_outer2 normal2] keep_outer2 and
Aslow_outer2 [differ_outer2 late_outer2] slow_outer2 and
Aafter_outer2 [keep_outer2 slow_outer2] after_outer2 or
Asame_middle2 [bit_middle2 bit_hold2] same_middle2 same
Adelay_middle2 after_outer2 late_middle2 extra60
Adiffer_middle2 same_middle2 differ_middle2 invert
Akeep_middle2 [same_middle2 after_outer2] keep_middle2 and
Aslow_middle2 [differ_middle2 late_middle2] slow_middle2 and
Aafter_middle2 [keep_middle2 slow_middle2] after_middle2 or
Asame_inner2 [bit_inner2 bit_hold2] same_inner2 same
Adelay_inner2 after_middle2 late_inner2 extra80
Adiffer_inner2 same_inner2 differ_inner2 invert
Akeep_inner2 [same_inner2 after_middle2] keep_inner2 and
Aslow_inner2 [differ_inner2 late_inner2] slow_inner2 and
Aafter_inner2 [keep_inner2 slow_inner2] out2 or
Aout2 [out2] [q2] output
.model normal2 d_buffer(rise_delay=400p fall_delay=600p)

.model sample d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model same d_xnor(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model extra60 d_buffer(rise_delay=60p fall_delay=60p)
.model extra80 d_buffer(rise_delay=80p fall_delay=80p)
.model output dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

Bstall stall 0 v = (time > 32.4n && time < 32.6n && v(din) > 0.15 && v(din) < 0.25) ? v(stall) + 1 : 0
Rstall stall 0 1k
.end
