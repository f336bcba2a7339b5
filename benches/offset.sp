* Sampler input offset by bisection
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

* clock, q1 samples at 1.25 ns + k * 2.5 ns and q2 half a period later
Vck cksrc 0 pulse(0 {vdd} 1.2n 100p 100p 1.15n 2.5n)
Rck cksrc ck_dl 50

* Eight bits centred on the sampling edges (slot j at 1.25 ns + j * 1.25 ns):
* L L q1r q2r H H q1f q2f, where L is 0 V, H is 400 mV and each test bit takes its
* own level, so every flip-flop's sample before its test bit is at the same level.
Vpat pat 0 pwl(0 0 5.575n 0 5.675n 0.4)
Vwin1 win1 0 pwl(0 0 3.075n 0 3.175n 1 4.325n 1 4.425n 0)
Vwin2 win2 0 pwl(0 0 4.325n 0 4.425n 1 5.575n 1 5.675n 0)
Vwin3 win3 0 pwl(0 0 8.075n 0 8.175n 1 9.325n 1 9.425n 0)
Vwin4 win4 0 pwl(0 0 9.325n 0 9.425n 1 10.575n 1 10.675n 0)
Vlev1 lev1 0 0.2
Vlev2 lev2 0 0.2
Vlev3 lev3 0 0.2
Vlev4 lev4 0 0.2
Bdin dsrc 0 v = v(pat) * (1 - v(win3) - v(win4)) + v(win1) * v(lev1) + v(win2) * v(lev2) + v(win3) * v(lev3) + v(win4) * v(lev4)
Rdin dsrc din 50

Xdut din vref ck_dl q1 q2 ckout vdd 0 sampler

* load flip-flops
XL1 l1 l1b ckout q1 vddl vddl 0 sg13g2_dfrbp_1
XL2 l2 l2b 0 q2 vddl vddl 0 sg13g2_dfrbp_1
XL3 l3 l3b ckout 0 vddl vddl 0 sg13g2_dfrbp_1

.control
set num_threads=1

op
if length(v(vref)) eq 0
  echo offset: operating point failed
  quit 1
end
let vrefop = v(vref)
set vrefop = "$&vrefop"
echo offset: vref at the operating point $vrefop V

* search +/-40 mV about vref: 1 q1 rise, 2 q2 rise, 3 q1 fall, 4 q2 fall
set low1 = -0.040
set low2 = -0.040
set low3 = -0.040
set low4 = -0.040
set high1 = 0.040
set high2 = 0.040
set high3 = 0.040
set high4 = 0.040
set step = 0
repeat 5
  let level1 = $vrefop + ($low1 + $high1) / 2
  let level2 = $vrefop + ($low2 + $high2) / 2
  let level3 = $vrefop + ($low3 + $high3) / 2
  let level4 = $vrefop + ($low4 + $high4) / 2
  alter Vlev1 dc = level1
  alter Vlev2 dc = level2
  alter Vlev3 dc = level3
  alter Vlev4 dc = level4
  tran 20p 11.3n 0 40p

  * a transient that stopped short leaves the last decisions unread
  if time[length(time) - 1] lt 11.2e-9
    echo offset: transient stopped short at step $step
    quit 1
  end

  * check the full-swing bits around the tests
  meas tran known1 find v(q1) at=2.45n
  meas tran known2 find v(q2) at=3.7n
  meas tran known3 find v(q1) at=7.45n
  meas tran known4 find v(q2) at=8.7n
  if known1 gt $&half or known2 gt $&half or known3 lt $&half or known4 lt $&half
    echo offset: a flip-flop missed a full-swing bit
    quit 1
  end

  * read the decisions, and vref 50 ps before each test edge starts
  * The sampler's own kick lands on vref after the edge, so a later reading would move
  * each threshold by the kick.
  meas tran decision1 find v(q1) at=4.95n
  meas tran decision2 find v(q2) at=6.2n
  meas tran decision3 find v(q1) at=9.95n
  meas tran decision4 find v(q2) at=11.2n
  meas tran vref1 find v(vref) at=3.65n
  meas tran vref2 find v(vref) at=4.90n
  meas tran vref3 find v(vref) at=8.65n
  meas tran vref4 find v(vref) at=9.90n

  * a high q puts the threshold below the level
  let middle = ($low1 + $high1) / 2
  if decision1 gt $&half
    set high1 = "$&middle"
  else
    set low1 = "$&middle"
  end
  let middle = ($low2 + $high2) / 2
  if decision2 gt $&half
    set high2 = "$&middle"
  else
    set low2 = "$&middle"
  end
  let middle = ($low3 + $high3) / 2
  if decision3 gt $&half
    set high3 = "$&middle"
  else
    set low3 = "$&middle"
  end
  let middle = ($low4 + $high4) / 2
  if decision4 gt $&half
    set high4 = "$&middle"
  else
    set low4 = "$&middle"
  end
  echo offset: step $step bounds $low1 $high1, $low2 $high2, $low3 $high3, $low4 $high4
  let step = $step + 1
  set step = "$&step"
end

* reject a search that ran into its range
let outside = 0
foreach bound $low1 $low2 $low3 $low4
  if $bound lt -0.0395
    let outside = 1
  end
end
foreach bound $high1 $high2 $high3 $high4
  if $bound gt 0.0395
    let outside = 1
  end
end
if outside
  echo offset: threshold outside the search range
  quit 1
end

* Each threshold is taken against the vref of its own decision in the last
* run, because vref drifts through a run and that drift is neither offset nor
* hysteresis.
let threshold1 = $vrefop + ($low1 + $high1) / 2 - vref1
let threshold2 = $vrefop + ($low2 + $high2) / 2 - vref2
let threshold3 = $vrefop + ($low3 + $high3) / 2 - vref3
let threshold4 = $vrefop + ($low4 + $high4) / 2 - vref4
let rise_mv = 1000 * (threshold1 + threshold3) / 2
let fall_mv = 1000 * (threshold2 + threshold4) / 2
let hysteresis1 = abs(threshold1 - threshold3)
let hysteresis2 = abs(threshold2 - threshold4)
let hysteresis_mv = 1000 * hysteresis1
if hysteresis2 gt hysteresis1
  let hysteresis_mv = 1000 * hysteresis2
end
print rise_mv
print fall_mv
print hysteresis_mv
quit 0
.endc
.end
