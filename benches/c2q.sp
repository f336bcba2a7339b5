* Sampler clock-to-Q at 20 mV overdrive
.include cells/sampler.spice
.include cells/vrefgen.spice

.csparam half={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* Vref code 16
Vc4 vcode4 0 {vdd}
Vc3 vcode3 0 0
Vc2 vcode2 0 0
Vc1 vcode1 0 0
Vc0 vcode0 0 0
Xvref vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd 0 vrefgen

* clock, first rising edge at 2.5 ns
Vck cksrc 0 pulse(0 {vdd} 2.45n 100p 100p 1.15n 2.5n)
Rck cksrc ck_dl 50

* Data sits on a base level that is set from the run's own vref. Each step settles
* 1 ns before the edge under test and starts 150 ps after the other flip-flop's
* edge, whose decision is not measured in that cycle.
Vdbase dbase 0 0.18
Vdstep dsrc dbase pwl(0 0 3.9n 0 4n 0.04 8.9n 0.04 9n 0 15.15n 0 15.25n 0.04 20.15n 0.04 20.25n 0)
Rdin dsrc din 50

Xdut din vref ck_dl q1 q2 ckout vdd 0 sampler

* load flip-flops
XL1 l1 l1b ckout q1 vddl vddl 0 sg13g2_dfrbp_1
XL2 l2 l2b 0 q2 vddl vddl 0 sg13g2_dfrbp_1
XL3 l3 l3b ckout 0 vddl vddl 0 sg13g2_dfrbp_1

.control
set num_threads=1

* read vref and set the overdrive
op
if length(v(vref)) eq 0
  echo c2q: operating point failed
  quit 1
end
let vrefop = v(vref)
let base = vrefop - 0.02
alter Vdbase dc = base
echo c2q: vref $&vrefop V, data at vref +/- 20 mV

tran 20p 22.5n

* q1 on ck_dl rising, q2 on ck_dl falling, each cleared first
let q1_rise_s = 0
let q1_fall_s = 0
let q2_rise_s = 0
let q2_fall_s = 0
meas tran q1_rise_s trig v(ck_dl) val=$&half td=4.5n rise=1 targ v(q1) val=$&half td=4.5n rise=1
meas tran q1_fall_s trig v(ck_dl) val=$&half td=9.5n rise=1 targ v(q1) val=$&half td=9.5n fall=1
meas tran q2_rise_s trig v(ck_dl) val=$&half td=15.75n fall=1 targ v(q2) val=$&half td=15.75n rise=1
meas tran q2_fall_s trig v(ck_dl) val=$&half td=20.75n fall=1 targ v(q2) val=$&half td=20.75n fall=1

* check each part and keep the worst
let worst = 0
let bad = 0
foreach part q1_rise_s q1_fall_s q2_rise_s q2_fall_s
  let delay = $part
  if delay le 0 or delay ge 1.25e-9
    echo c2q: $part has no edge within half a period
    let bad = 1
  end
  if delay gt worst
    let worst = delay
  end
end
if bad
  quit 1
end

let q1_rise_ps = q1_rise_s * 1e12
let q1_fall_ps = q1_fall_s * 1e12
let q2_rise_ps = q2_rise_s * 1e12
let q2_fall_ps = q2_fall_s * 1e12
let c2q_ps = worst * 1e12
print q1_rise_ps q1_fall_ps q2_rise_ps q2_fall_ps
print c2q_ps
quit 0
.endc
.end
