* Sampler setup and hold aperture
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

* clock, bit slot j is sampled at 1.25 ns + j * 1.25 ns (q1 on even j, q2 on odd j)
Vck cksrc 0 pulse(0 {vdd} 1.2n 100p 100p 1.15n 2.5n)
Rck cksrc ck_dl 50

* Background of the test bits: low up to slot 12, high for slots 13 to 26, low for
* slots 27 to 34, high after. Each test bit sits in slot 3k + 2 (k = 0..3) or
* 3k + 4 (k = 4..7) and 30, 33, 38, 41, so both neighbours of a test bit and the
* flip-flop's own previous bit carry the background.
Vback back 0 pwl(0 0 16.825n 0 16.925n 0.4 34.325n 0.4 34.425n 0 44.325n 0 44.425n 0.4)

* one pulse a test, set from the control block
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
Vtest12 dsrc t11 pulse(0 -0.4 51.825n 100p 100p 1.15n 1u)
Rdin dsrc din 50

Xdut din vref ck_dl q1 q2 ckout vdd 0 sampler

* load flip-flops
XL1 l1 l1b ckout q1 vddl vddl 0 sg13g2_dfrbp_1
XL2 l2 l2b 0 q2 vddl vddl 0 sg13g2_dfrbp_1
XL3 l3 l3b ckout 0 vddl vddl 0 sg13g2_dfrbp_1

.control
set num_threads=1

* Tests 1 to 8 are searches: setup and hold for q1 and q2, high bits on a low
* background then low bits on a high background. Tests 9 to 12 hold both edges
* 625 ps from the clock and give the optimum of each flip-flop and polarity
* (q1 high, q2 high, q1 low, q2 low).
set edges = ( 3.75e-9 7.5e-9 11.25e-9 15e-9 21.25e-9 25e-9 28.75e-9 32.5e-9 38.75e-9 42.5e-9 48.75e-9 52.5e-9 )
set flops = ( 1 2 1 2 1 2 1 2 1 2 1 2 )
set signs = ( 1 1 1 1 -1 -1 -1 -1 1 1 -1 -1 )
set groups = ( 0 1 0 1 2 3 2 3 0 1 2 3 )
set setups = ( 1 1 0 0 1 1 0 0 )

* Setup searches move the leading edge, hold searches the trailing edge, both
* in seconds from the clock edge. Each bracket starts with a passing and a
* failing end.
set passes = ( -625e-12 -625e-12 625e-12 625e-12 -625e-12 -625e-12 625e-12 625e-12 )
set fails = ( 500e-12 500e-12 -375e-12 -375e-12 500e-12 500e-12 -375e-12 -375e-12 )
set optima = ( 1 1 1 1 )

* coarse step with the reference tests, then seven bisection steps
set step = 0
repeat 8
  let pass = vector(8) * 0
  let fail = vector(8) * 0
  let setup = vector(8) * 0
  let edge = vector(12) * 0
  let sign = vector(12) * 0
  let k = 0
  foreach value $passes
    let pass[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach value $fails
    let fail[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach value $setups
    let setup[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach value $edges
    let edge[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach value $signs
    let sign[k] = $value
    let k = k + 1
  end

  * place each test pulse (edges at their 50 % points)
  let middle = (pass + fail) / 2
  let lead = setup * middle - (1 - setup) * 625e-12
  let trail = setup * 625e-12 + (1 - setup) * middle
  let amplitude = 0.4 * sign
  let onset = edge + lead - 50e-12
  let width = trail - lead - 100e-12
  let a = amplitude[0]
  let d = onset[0]
  let w = width[0]
  alter @vtest1[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  let a = amplitude[1]
  let d = onset[1]
  let w = width[1]
  alter @vtest2[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  let a = amplitude[2]
  let d = onset[2]
  let w = width[2]
  alter @vtest3[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  let a = amplitude[3]
  let d = onset[3]
  let w = width[3]
  alter @vtest4[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  let a = amplitude[4]
  let d = onset[4]
  let w = width[4]
  alter @vtest5[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  let a = amplitude[5]
  let d = onset[5]
  let w = width[5]
  alter @vtest6[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  let a = amplitude[6]
  let d = onset[6]
  let w = width[6]
  alter @vtest7[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  let a = amplitude[7]
  let d = onset[7]
  let w = width[7]
  alter @vtest8[pulse] = [ 0 $&a $&d 100p 100p $&w 1u ]
  if $step eq 0
    tran 20p 53.8n 0 40p
    set tests = 12
  else
    tran 20p 33.8n 0 40p
    set tests = 8
  end

  * clock-to-Q of each test, 1 s where q has no edge within half a period
  let edge = vector(12) * 0
  let sign = vector(12) * 0
  let flop = vector(12) * 0
  let k = 0
  foreach value $edges
    let edge[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach value $signs
    let sign[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach value $flops
    let flop[k] = $value
    let k = k + 1
  end

  * a transient that stopped short leaves its last tests unmeasured
  let last = $tests - 1
  if time[length(time) - 1] lt edge[last] + 1.25e-9
    echo aperture: transient stopped short at step $step
    quit 1
  end

  let delays = vector(12) * 0 + 1
  let k = 0
  while k lt $tests
    let start = edge[k]
    let before = edge[k] - 0.3e-9
    let after = edge[k] + 1.25e-9
    if flop[k] eq 1
      set node = q1
      set clock = rise
    else
      set node = q2
      set clock = fall
    end
    if sign[k] gt 0
      set output = rise
    else
      set output = fall
    end
    meas tran qstart find v($node) at=$&start
    meas tran qafter find v($node) at=$&after
    let background = (qstart gt $&half)
    let toggled = (qafter gt $&half) ne background
    if background ne (sign[k] lt 0)
      echo aperture: $node did not start from the background before test $&k
      quit 1
    end
    let c2q = 1
    if toggled
      meas tran c2q trig v(ck_dl) val=$&half td=$&before $clock=1 targ v($node) val=$&half td=$&start $output=1
    end
    let delays[k] = c2q
    let k = k + 1
  end

  * optimum of each flip-flop and polarity, from the reference tests
  if $step eq 0
    let optimum = vector(4) * 0
    let k = 0
    while k lt 4
      let optimum[k] = delays[k + 8]
      if optimum[k] gt 1.25e-9
        echo aperture: reference test $&k has no q edge
        quit 1
      end
      let k = k + 1
    end
    set optima = ( $&optimum )
  end
  let optimum = vector(4) * 0
  let k = 0
  foreach value $optima
    let optimum[k] = $value
    let k = k + 1
  end

  * a test passes within 80 ps of its optimum
  let pass = vector(8) * 0
  let fail = vector(8) * 0
  let k = 0
  foreach value $passes
    let pass[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach value $fails
    let fail[k] = $value
    let k = k + 1
  end
  let middle = (pass + fail) / 2
  let group = vector(8) * 0
  let k = 0
  foreach value $groups
    if k lt 8
      let group[k] = $value
    end
    let k = k + 1
  end
  let k = 0
  while k lt 8
    let limit = optimum[group[k]] + 80e-12
    if delays[k] lt limit
      let pass[k] = middle[k]
    else
      let fail[k] = middle[k]
    end
    let k = k + 1
  end
  set passes = ( $&pass )
  set fails = ( $&fail )
  echo aperture: step $step edges $&middle
  let step = $step + 1
  set step = "$&step"
end

* a bracket that never left its failing end found no edge
let pass = vector(8) * 0
let fail = vector(8) * 0
let k = 0
foreach value $passes
  let pass[k] = $value
  let k = k + 1
end
let k = 0
foreach value $fails
  let fail[k] = $value
  let k = k + 1
end
let limit = vector(8) * 0
let limit[0] = 500e-12
let limit[1] = 500e-12
let limit[4] = 500e-12
let limit[5] = 500e-12
let limit[2] = -375e-12
let limit[3] = -375e-12
let limit[6] = -375e-12
let limit[7] = -375e-12
let k = 0
while k lt 8
  if abs(fail[k] - limit[k]) lt 1e-15
    echo aperture: search $&k reached the end of its range
    quit 1
  end
  let k = k + 1
end

* aperture is the trailing-edge limit less the leading-edge limit
let boundary = (pass + fail) / 2
let q1_high_ps = 1e12 * (boundary[2] - boundary[0])
let q2_high_ps = 1e12 * (boundary[3] - boundary[1])
let q1_low_ps = 1e12 * (boundary[6] - boundary[4])
let q2_low_ps = 1e12 * (boundary[7] - boundary[5])
let aperture_ps = q1_high_ps
if q2_high_ps gt aperture_ps
  let aperture_ps = q2_high_ps
end
if q1_low_ps gt aperture_ps
  let aperture_ps = q1_low_ps
end
if q2_low_ps gt aperture_ps
  let aperture_ps = q2_low_ps
end
print q1_high_ps q2_high_ps q1_low_ps q2_low_ps
print aperture_ps
quit 0
.endc
.end
