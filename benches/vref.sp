* Reference settling and kickback
.param period=2.5n

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* Codes 16 and 4 with the sampler clocking, then 0, and 31 from 260 ns
* Code 16 starts from the operating point, and its kick has built up by 70 ns, five time
* constants of the tap at the slow corner.
Vvc0 vc0 0 pwl(0 0 260n 0 260.1n {vdd})
Vvc1 vc1 0 pwl(0 0 260n 0 260.1n {vdd})
Vvc2 vc2 0 pwl(0 0 100n 0 100.1n {vdd} 240n {vdd} 240.1n 0 260n 0 260.1n {vdd})
Vvc3 vc3 0 pwl(0 0 260n 0 260.1n {vdd})
Vvc4 vc4 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 260n 0 260.1n {vdd})
Rvc0 vc0 vcode0 50
Rvc1 vc1 vcode1 50
Rvc2 vc2 vcode2 50
Rvc3 vc3 vcode3 50
Rvc4 vc4 vcode4 50
XVREF vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd 0 vrefgen

* Sampler as the load, clocked until 239 ns on toggling data
* The data repeat 1110010 at 800 Mbit/s with their edges between the sampling edges,
* so each flip-flop sees both levels and runs of ones, where the vref side carries
* most of the tail's charge.
Vckraw ck_raw 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
Vdata data_raw 0 pwl(0 0.4 3.75n 0.4 3.85n 0 6.25n 0 6.35n 0.4 7.5n 0.4 7.6n 0 8.65n 0 8.75n 0.4) r=0 td=1.375n
Venable enable 0 pwl(0 1 239n 1 239.1n 0)
Bck ck_src 0 v = v(ck_raw) * v(enable)
Bdin din_src 0 v = v(data_raw) * v(enable)
Rck ck_src ck_dl 50
Rdin din_src din 50
XSAMPLER din vref ck_dl q1 q2 ckout vdd 0 sampler
XCKB ckoutb ckout vddl 0 sg13g2_inv_1
XLQ1 lq1 lq1b ckoutb q1 vddl vddl 0 sg13g2_dfrbp_1
XLQ2 lq2 lq2b ckout q2 vddl vddl 0 sg13g2_dfrbp_1

.csparam tap16={16 * vdd / 96}
.csparam tap4={4 * vdd / 96}
.save v(vref) i(vdd)

.control
set num_threads=1
tran 0.5n 635n

* Defaults that fail the checks if a measure does not run
let v_top = -1
let v_early = -1
let t_settle = -1
let v_max16 = -1
let v_min16 = -1
let v_max4 = -1
let v_min4 = -1
let i_mean = 0
let end_time = time[length(time) - 1]

* Error at code 16 and at code 4 while the sampler clocks
* The peak of each kick lands on the time steps differently from cycle to cycle, so the
* window at code 4, where the error is largest, spans 40 clock cycles.
meas tran v_max16 max v(vref) from=70n to=100n
meas tran v_min16 min v(vref) from=70n to=100n
meas tran v_max4 max v(vref) from=140n to=240n
meas tran v_min4 min v(vref) from=140n to=240n
let error16_mv = max(abs(v_max16 - tap16), abs(v_min16 - tap16)) * 1000
let error4_mv = max(abs(v_max4 - tap4), abs(v_min4 - tap4)) * 1000
let error_mv = max(error16_mv, error4_mv)
let ripple_mv = max(v_max16 - v_min16, v_max4 - v_min4) * 1000

* Settling of the full-scale step, 7 time constants
* Take the last crossing, so that a spike at the code change is not read as settled.
meas tran v_top find v(vref) at=630n
meas tran v_early find v(vref) at=590n
let target = v_top * (1 - exp(-7))
meas tran t_settle when v(vref)=$&target cross=last from=260n to=630n
let settle_ns = (t_settle - 260n) * 1e9

* Ladder current once settled, without the charge of the step
meas tran i_mean avg i(vdd) from=590n to=630n
let ladder_ua = -i_mean * 1e6

* check every measure
* max, min and avg take what data there is, so the end of the run is checked as well.
let failed = 0
if end_time < 635n - 1p
  echo "error: the run ends at $&end_time s"
  let failed = 1
end
if v_max16 < 0 | v_min16 < 0 | v_max4 < 0 | v_min4 < 0
  echo "error: no vref while the sampler clocks"
  let failed = 1
end
if v_top <= 0 | t_settle <= 260n
  echo "error: vref does not settle"
  let failed = 1
end
if abs(v_top - v_early) > v_top * exp(-7)
  echo "error: vref still moves at the end of the run"
  let failed = 1
end
if ladder_ua <= 0
  echo "error: no ladder current"
  let failed = 1
end
if failed
  quit 1
end
print error16_mv error4_mv
print settle_ns error_mv ripple_mv ladder_ua
quit 0
.endc
.end
