* Delay line code steps
.include cells/bias.spice
.include cells/clkrx.spice
.include cells/dline.spice
.include cells/dll.spice
.include cells/sampler.spice

.include benches/lock_wait.inc
.csparam lock_wait={lock_wait}

* supply the macro and the test logic
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* feed the bias cell
Ibias vdd ibias 20u
Xbias ibias vbn vbp vdd 0 bias

* release the loop at time zero
Vrst rst_src 0 pwl(0 {vdd} 100p 0)
Rrst rst_src rst 50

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
Xdll ck_rx rst vbn vbp vbn_dl vbp_dl vdd 0 dll
Xdl ck_rx dcode0 dcode1 dcode2 dcode3 vbn_dl vbp_dl ck_dl vdd 0 dline
Xsmp din vref ck_dl q1 q2 ckout vdd 0 sampler

* load the wires between blocks
Xwire_ck_rx ck_rx 0 cparasitic c=16f
Xwire_ck_dl ck_dl 0 cparasitic c=12f
Xwire_vbn vbn 0 cparasitic c=10f
Xwire_vbp vbp 0 cparasitic c=10f
Xwire_vbn_dl vbn_dl 0 cparasitic c=10f
Xwire_vbp_dl vbp_dl 0 cparasitic c=10f

* reset the test logic at power-on
Vpor por_b 0 pwl(0 0 0.1n 0 0.15n {vdd})

* load the sampler outputs
Xload1 load1 load1_b ckout q1 por_b vddl 0 sg13g2_dfrbp_1
Xload2 load2 load2_b ckout q2 por_b vddl 0 sg13g2_dfrbp_1

* start stepping on a falling edge of ckout after the lock wait
Vstart start 0 pwl(0 0 3n 0 3.05n {vdd}) td={lock_wait}
Xckout_b ckout_b ckout vddl 0 sg13g2_inv_1
Xsync run run_b ckout_b start por_b vddl 0 sg13g2_dfrbp_1

* toggle the code on ckout
* The flip-flops of the stepping bits toggle each cycle once run is high, and the others
* stay in reset. The base sets the pair of codes, so the code alternates between base and
* base xor mask, one step each way.
.param base=0 mask=1
Vmask0 mask0 0 {vdd*(mask - 2*floor(mask/2))}
Vmask1 mask1 0 {vdd*(floor(mask/2) - 2*floor(mask/4))}
Vmask2 mask2 0 {vdd*(floor(mask/4) - 2*floor(mask/8))}
Vmask3 mask3 0 {vdd*floor(mask/8)}
Vbase0 base0 0 {vdd*(base - 2*floor(base/2))}
Vbase1 base1 0 {vdd*(floor(base/2) - 2*floor(base/4))}
Vbase2 base2 0 {vdd*(floor(base/4) - 2*floor(base/8))}
Vbase3 base3 0 {vdd*floor(base/8)}
.subckt lane clock run mask base code vdd vss
Xenable enable run mask vdd vss sg13g2_and2_1
Xflop q q_b clock q_b enable vdd vss sg13g2_dfrbp_1
Xbase pre q base vdd vss sg13g2_xor2_1
* delay the launch as the test logic would
* One delay gate and three buffers make the latest settling that the capture register
* took at every corner (1.34 ns after ckout at slow). Two more buffers fail at cold.
Xdelay n0 pre vdd vss sg13g2_dlygate4sd3_1
X1 n1 n0 vdd vss sg13g2_buf_1
X2 n2 n1 vdd vss sg13g2_buf_1
X3 code n2 vdd vss sg13g2_buf_1
.ends
Xlane0 ckout run mask0 base0 code0 vddl 0 lane
Xlane1 ckout run mask1 base1 code1 vddl 0 lane
Xlane2 ckout run mask2 base2 code2 vddl 0 lane
Xlane3 ckout run mask3 base3 code3 vddl 0 lane
Rcode0 code0 dcode0 50
Rcode1 code1 dcode1 50
Rcode2 code2 dcode2 50
Rcode3 code3 dcode3 50

* start both registers at the base code
* The clock starts high, so the master latches follow their D inputs at the operating
* point, and the slave latches are set to the Gray code of the base.
.param gray0={abs(base - 2*floor(base/2) - floor(base/2) + 2*floor(base/4))}
.param gray1={abs(floor(base/2) - 2*floor(base/4) - floor(base/4) + 2*floor(base/8))}
.param gray2={abs(floor(base/4) - 2*floor(base/8) - floor(base/8))}
.param gray3={floor(base/8)}
.ic v(xdl.xcap0.net5)={vdd*gray0} v(xdl.xcap1.net5)={vdd*gray1} v(xdl.xcap2.net5)={vdd*gray2} v(xdl.xcap3.net5)={vdd*gray3}
.ic v(xdl.xreg0.net5)={vdd*gray0} v(xdl.xreg1.net5)={vdd*gray1} v(xdl.xreg2.net5)={vdd*gray2} v(xdl.xreg3.net5)={vdd*gray3}

.csparam half={vdd/2}
.control
set num_threads=1
save v(ck_dl) v(ckout) v(xdl.ck_cap) v(dcode0) v(dcode1) v(dcode2) v(dcode3) v(run) v(xdl.cap0) v(xdl.cap1) v(xdl.cap2) v(xdl.cap3)

* step between 0 and 1, 7 and 8 (all four bits), then 14 and 15
compose bases values 0 7 14
compose masks values 1 15 1
compose stops values 14e-9 16e-9 18e-9
set best_pulse = 1e9
set best_setup = 1e9
set best_hold = 1e9
set failures = 0
let index = 0
while index < 3
  let b = bases[index]
  let m = masks[index]
  let stop = stops[index] + lock_wait
  set base = "$&b"
  set mask = "$&m"
  alterparam base = $base
  alterparam mask = $mask
  reset
  tran 10p $&stop 0 20p

  * check that the run reached its stop
  let end_time = time[length(time) - 1]
  if end_time < stop - 1p
    echo "error: the run at base $base ends at $&end_time s"
    let count = $failures + 1
    set failures = "$&count"
  end

  * find the stepping window
  let window = -1
  meas tran window when v(run)=$&half rise=1 > /dev/null
  if window <= 0
    echo "error: stepping never started at base $base"
    let count = $failures + 1
    set failures = "$&count"
  end
  set window_start = "$&window"
  linearize v(ck_dl) v(ckout) v(xdl.ck_cap) v(dcode0) v(dcode1) v(dcode2) v(dcode3) v(xdl.cap0) v(xdl.cap1) v(xdl.cap2) v(xdl.cap3)
  let window = $window_start
  let samples = length(time)
  let step = time[1] - time[0]

  * find the shortest ck_dl pulse
  let level = v(ck_dl)
  let last = -1
  let pulse = 1
  let edges = 0
  let k = 1
  while k < samples
    if (level[k] - $&half)*(level[k-1] - $&half) <= 0 & level[k] <> level[k-1]
      let crossing = time[k-1] + step*($&half - level[k-1])/(level[k] - level[k-1])
      if crossing > window
        if last > 0 & crossing - last < pulse
          let pulse = crossing - last
        end
        let last = crossing
        let edges = edges + 1
      end
    end
    let k = k + 1
  end
  if edges < 6
    echo "error: only $&edges ck_dl edges at base $base"
    let count = $failures + 1
    set failures = "$&count"
  end

  * find the capture edges
  let level = v(xdl.ck_cap)
  let captures = vector(32)
  let capture_count = 0
  let k = 1
  while k < samples
    if level[k-1] < $&half & level[k] >= $&half
      let crossing = time[k-1] + step*($&half - level[k-1])/(level[k] - level[k-1])
      if crossing > window & capture_count < 32
        let captures[capture_count] = crossing
        let capture_count = capture_count + 1
      end
    end
    let k = k + 1
  end

  * find the code changes at the pins
  let changes = vector(64)
  let change_count = 0
  let bit = 0
  while bit < 4
    set bit_name = "$&bit"
    let level = v(dcode{$bit_name})
    let k = 1
    while k < samples
      if (level[k] - $&half)*(level[k-1] - $&half) <= 0 & level[k] <> level[k-1]
        let crossing = time[k-1] + step*($&half - level[k-1])/(level[k] - level[k-1])
        if crossing > window & change_count < 64
          let changes[change_count] = crossing
          let change_count = change_count + 1
        end
      end
      let k = k + 1
    end
    let bit = bit + 1
  end
  * time each change from its ckout edge
  * Only the edges from two cycles before the window on are kept, because the lock wait
  * alone holds more ckout edges than the vector.
  let level = v(ckout)
  let launches = vector(32)
  let launch_count = 0
  let k = 1
  while k < samples
    if level[k-1] < $&half & level[k] >= $&half
      let crossing = time[k-1] + step*($&half - level[k-1])/(level[k] - level[k-1])
      if crossing > window - 5e-9 & launch_count < 32
        let launches[launch_count] = crossing
        let launch_count = launch_count + 1
      end
    end
    let k = k + 1
  end
  let latest = 0
  let earliest = 1
  let j = 0
  while j < change_count
    let source = -1
    let i = 0
    while i < launch_count
      if launches[i] < changes[j] & launches[i] > source
        let source = launches[i]
      end
      let i = i + 1
    end
    if source > 0
      if changes[j] - source > latest
        let latest = changes[j] - source
      end
      if changes[j] - source < earliest
        let earliest = changes[j] - source
      end
    end
    let j = j + 1
  end

  let toggling = floor(m/8) + floor(m/4) - 2*floor(m/8) + floor(m/2) - 2*floor(m/4) + m - 2*floor(m/2)
  if change_count < 2*toggling
    echo "error: $&change_count code changes at base $base, fewer than one step up and one down"
    let count = $failures + 1
    set failures = "$&count"
  end

  * find the code that base steps to
  let alt = 0
  let bit = 0
  while bit < 4
    if floor(b/2^bit) - 2*floor(b/2^(bit+1)) <> floor(m/2^bit) - 2*floor(m/2^(bit+1))
      let alt = alt + 2^bit
    end
    let bit = bit + 1
  end

  * check setup, hold and the stored code of each capture
  * The setup figure is taken against the contract, a code valid 1.2 ns after the
  * ckout edge that launched it, because the bench's own launch chain settles earlier.
  let setup = 1
  let contract = 1
  let hold = 1
  let checked = 0
  let i = 0
  while i < capture_count
    let source = -1
    let j = 0
    while j < launch_count
      if launches[j] < captures[i] & launches[j] > source
        let source = launches[j]
      end
      let j = j + 1
    end
    if source > 0 & captures[i] - source - 1.2e-9 < contract
      let contract = captures[i] - source - 1.2e-9
    end
    let before = -1
    let after = 1
    let j = 0
    while j < change_count
      if changes[j] <= captures[i]
        if changes[j] > before
          let before = changes[j]
        end
      else
        if changes[j] < after
          let after = changes[j]
        end
      end
      let j = j + 1
    end
    if before > 0 & captures[i] - before < setup
      let setup = captures[i] - before
    end
    if after < 1 & after - captures[i] < hold
      let hold = after - captures[i]
    end

    * compare the pins at this capture with the register before the next one
    if i + 1 < capture_count
      let at_capture = floor((captures[i] - time[0])/step)
      let at_next = floor((captures[i+1] - time[0])/step) - 5
      let code = 0
      let selected = 0
      let bit = 0
      while bit < 4
        set bit_name = "$&bit"
        let pin = v(dcode{$bit_name})
        let stored = v(xdl.cap{$bit_name})
        if pin[at_capture] > $&half
          let code = code + 2^bit
        end
        if stored[at_next] > $&half
          let selected = selected + 2^bit
        end
        let bit = bit + 1
      end
      let gray = 0
      let bit = 0
      while bit < 4
        let upper = floor(code/2^bit) - 2*floor(code/2^(bit+1))
        let lower = floor(code/2^(bit+1)) - 2*floor(code/2^(bit+2))
        if upper <> lower
          let gray = gray + 2^bit
        end
        let bit = bit + 1
      end
      if code <> b & code <> alt
        echo "error: dcode is $&code at base $base, neither base nor base xor mask"
        let count = $failures + 1
        set failures = "$&count"
      end
      if selected <> gray
        echo "error: capture register holds $&selected after code $&code at base $base"
        let count = $failures + 1
        set failures = "$&count"
      end
      let checked = checked + 1
    end
    let i = i + 1
  end
  if checked < 2
    echo "error: only $&checked captures checked at base $base"
    let count = $failures + 1
    set failures = "$&count"
  end

  if contract > 0.999
    echo "error: no capture edge follows a ckout edge at base $base"
    let count = $failures + 1
    set failures = "$&count"
  end

  let pulse_ps = pulse*1e12
  let setup_ps = contract*1e12
  let chain_ps = setup*1e12
  let hold_ps = hold*1e12
  let latest_ps = latest*1e12
  let earliest_ps = earliest*1e12
  echo "base $base: $&edges edges, $&change_count code changes, $&checked captures checked"
  echo "base $base: shortest pulse $&pulse_ps ps, setup $&setup_ps ps to the contract, $&chain_ps ps to the bench's own launch, hold $&hold_ps ps"
  echo "base $base: code settles $&earliest_ps to $&latest_ps ps after ckout rises"
  if pulse_ps < $best_pulse
    set best_pulse = "$&pulse_ps"
  end
  if setup_ps < $best_setup
    set best_setup = "$&setup_ps"
  end
  if hold_ps < $best_hold
    set best_hold = "$&hold_ps"
  end
  setplot const
  let index = index + 1
end

if $failures > 0
  echo "error: $failures failed checks, no figures"
  quit 1
end
echo "min_pulse_ps = $best_pulse"
echo "dcode_setup_ps = $best_setup"
echo "dcode_hold_ps = $best_hold"
.endc
.end
