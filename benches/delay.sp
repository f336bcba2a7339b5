* Delay line delay per code
.include cells/bias.spice
.include cells/clkrx.spice
.include cells/dline.spice
.include cells/sampler.spice

* supply the macro and the test logic
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* feed the bias cell
Ibias vdd ibias 20u
Xbias ibias vbn vbp vdd 0 bias

* drive the clock at 400 MHz through 50 ohm, high at the start
Vckp ckp_src 0 pulse(0.4 0 0.2n 100p 100p 1150p 2500p)
Vckn ckn_src 0 pulse(0 0.4 0.2n 100p 100p 1150p 2500p)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* hold data and reference
Vdin din_src 0 0
Rdin din_src din 50
Vvref vref_src 0 {vdd/6}
Rvref vref_src vref 50

* connect the receiver path
Xrx ckp ckn vbp ck_rx vdd 0 clkrx
Xdl ck_rx dcode0 dcode1 dcode2 dcode3 vbn vbp ck_dl vdd 0 dline
Xsmp din vref ck_dl q1 q2 ckout vdd 0 sampler

* load the wires between blocks
Xwire_ck_rx ck_rx 0 cparasitic c=8f
Xwire_ck_dl ck_dl 0 cparasitic c=12f
Xwire_vbn vbn 0 cparasitic c=10f
Xwire_vbp vbp 0 cparasitic c=10f

* load the sampler outputs
Xload1 load1 load1_b ckout q1 rst_b vddl 0 sg13g2_dfrbp_1
Xload2 load2 load2_b ckout q2 rst_b vddl 0 sg13g2_dfrbp_1

* count the code up by one each cycle on ckout
Vrst rst_b 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xcount0 count0 count0_b ckout count0_b rst_b vddl 0 sg13g2_dfrbp_1
Xcount1 count1 count1_b ckout next1 rst_b vddl 0 sg13g2_dfrbp_1
Xcount2 count2 count2_b ckout next2 rst_b vddl 0 sg13g2_dfrbp_1
Xcount3 count3 count3_b ckout next3 rst_b vddl 0 sg13g2_dfrbp_1
Xnext1 next1 count1 count0 vddl 0 sg13g2_xor2_1
Xcarry2 carry2 count1 count0 vddl 0 sg13g2_and2_1
Xnext2 next2 count2 carry2 vddl 0 sg13g2_xor2_1
Xcarry3 carry3 count2 carry2 vddl 0 sg13g2_and2_1
Xnext3 next3 count3 carry3 vddl 0 sg13g2_xor2_1
Rcode0 count0 dcode0 50
Rcode1 count1 dcode1 50
Rcode2 count2 dcode2 50
Rcode3 count3 dcode3 50

* start both registers at code 0
* The clock starts high, so the master latches follow their D inputs at the operating
* point, and only the slave latches need an initial state.
.ic v(xdl.xcap0.net5)=0 v(xdl.xcap1.net5)=0 v(xdl.xcap2.net5)=0 v(xdl.xcap3.net5)=0
.ic v(xdl.xreg0.net5)=0 v(xdl.xreg1.net5)=0 v(xdl.xreg2.net5)=0 v(xdl.xreg3.net5)=0

.csparam half={vdd/2}
.control
set num_threads=1
save v(ckp) v(ck_dl) v(xdl.reg0) v(xdl.reg1) v(xdl.reg2) v(xdl.reg3)
tran 10p 47n

* measure each code in the high phase after the register takes it
compose grays values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
let delay = vector(16)
let duty = vector(16)
let bad = 0
let k = 0
while k < 16
  let n = 2 + k
  let m = n + 1
  let rise_delay = -1
  let fall_delay = -1
  let rise_time = -1
  let fall_time = -1
  meas tran rise_delay trig v(ckp) val=0.2 rise=$&n targ v(ck_dl) val=$&half rise=$&n > /dev/null
  meas tran fall_delay trig v(ckp) val=0.2 fall=$&m targ v(ck_dl) val=$&half fall=$&m > /dev/null
  meas tran rise_time when v(ck_dl)=$&half rise=$&n > /dev/null
  meas tran fall_time when v(ck_dl)=$&half fall=$&m > /dev/null
  if rise_delay <= 0 | fall_delay <= 0 | rise_time <= 0 | fall_time <= rise_time
    echo "error: no clean ck_dl edges at code $&k"
    let bad = bad + 1
  end

  * check that the select register holds this code
  let selected = 0
  let weight = 1
  let j = 0
  while j < 4
    set bit_index = "$&j"
    let bit = -1
    meas tran bit find v(xdl.reg{$bit_index}) at=$&rise_time > /dev/null
    if bit > $&half
      let selected = selected + weight
    end
    let weight = 2*weight
    let j = j + 1
  end
  if selected <> grays[k]
    echo "error: select register holds $&selected, expected Gray code of $&k"
    let bad = bad + 1
  end

  let delay[k] = 1e12*(rise_delay + fall_delay)/2
  let duty[k] = abs(1e12*(fall_time - rise_time) - 1250)
  let k = k + 1
end

* reduce to steps and span
let step = vector(15)
let k = 0
while k < 15
  let step[k] = delay[k+1] - delay[k]
  let k = k + 1
end
let min_step = vecmin(step)
let max_step = vecmax(step)
let span = delay[15] - delay[0]
let duty_error = vecmax(duty)

if bad > 0
  echo "error: $&bad failed checks, no figures"
  quit 1
end
let k = 0
while k < 16
  set code = "$&k"
  let value = delay[k]
  echo "delay_code_{$code}_ps = $&value"
  let k = k + 1
end
echo "min_step_ps = $&min_step"
echo "max_step_ps = $&max_step"
echo "span_ps = $&span"
echo "duty_error_ps = $&duty_error"
.endc
.end
