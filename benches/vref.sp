* Reference settling and kickback
.param period=2.5n

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* Code 0, then 31 at 10 ns
Vvc0 vc0 0 pwl(0 0 10n 0 10.1n {vdd})
Vvc1 vc1 0 pwl(0 0 10n 0 10.1n {vdd})
Vvc2 vc2 0 pwl(0 0 10n 0 10.1n {vdd})
Vvc3 vc3 0 pwl(0 0 10n 0 10.1n {vdd})
Vvc4 vc4 0 pwl(0 0 10n 0 10.1n {vdd})
Rvc0 vc0 vcode0 50
Rvc1 vc1 vcode1 50
Rvc2 vc2 vcode2 50
Rvc3 vc3 vcode3 50
Rvc4 vc4 vcode4 50
XVREF vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd 0 vrefgen

* Sampler as the load, clocked from 390 ns with din low
* The settling band is taken from the level at 385 ns. A vref that settles in 250 ns is
* 10.5 time constants in by then, within 3 % of the band of its final level.
Vck ck_src 0 pulse(0 {vdd} 390n 100p 100p {period/2 - 100p} {period})
Rck ck_src ck_dl 50
Vdin din_src 0 0
Rdin din_src din 50
XSAMPLER din vref ck_dl q1 q2 ckout vdd 0 sampler
XCKB ckoutb ckout vddl 0 sg13g2_inv_1
XLQ1 lq1 lq1b ckoutb q1 vddl vddl 0 sg13g2_dfrbp_1
XLQ2 lq2 lq2b ckout q2 vddl vddl 0 sg13g2_dfrbp_1

.csparam top={31 * vdd / 96}
.save v(vref) i(vdd)

.control
set num_threads=1
tran 0.5n 480n

* Defaults that fail the checks if a measure does not run
let v_top = -1
let v_early = -1
let t_settle = -1
let v_max = -1
let v_min = -1
let i_mean = 0
let end_time = time[length(time) - 1]

* Settling of the full-scale step, 7 time constants
* Take the last crossing, so that a spike at the code change is not read as settled.
meas tran v_top find v(vref) at=385n
meas tran v_early find v(vref) at=345n
let target = v_top * (1 - exp(-7))
meas tran t_settle when v(vref)=$&target cross=last to=385n
let settle_ns = (t_settle - 10n) * 1e9

* Error at code 31, the highest source resistance, while the sampler clocks
meas tran v_max max v(vref) from=420n to=480n
meas tran v_min min v(vref) from=420n to=480n
let error_mv = max(abs(v_max - top), abs(v_min - top)) * 1000
let ripple_mv = (v_max - v_min) * 1000

* Ladder current once settled, without the charge of the step
meas tran i_mean avg i(vdd) from=345n to=385n
let ladder_ua = -i_mean * 1e6

* check every measure
* max, min and avg take what data there is, so the end of the run is checked as well.
let failed = 0
if end_time < 480n - 1p
  echo "error: the run ends at $&end_time s"
  let failed = 1
end
if v_top <= 0 | t_settle <= 10n
  echo "error: vref does not settle"
  let failed = 1
end
if abs(v_top - v_early) > v_top * exp(-7)
  echo "error: vref still moves before the clock starts"
  let failed = 1
end
if v_max < 0 | v_min < 0
  echo "error: no vref while the sampler clocks"
  let failed = 1
end
if ladder_ua <= 0
  echo "error: no ladder current"
  let failed = 1
end
if failed
  quit 1
end
print settle_ns error_mv ripple_mv ladder_ua
quit 0
.endc
.end
