* Receive PRBS7 at 800 Mbit/s
.include cells/ulurx.spice
.include benches/prbs7_800.inc
.include benches/receive_codes.inc

* Operating point
.param period=2.5n
.param swing=0.4
.param clock_lead=0
* The run with the clock ahead takes its own code
.param dcode={clock_lead > 0 ? leading_code : aligned_code}
.param vcode=16

.include benches/lock_wait.inc
.csparam lock_wait={lock_wait}
* The run ends once 128 bits after the lock wait are in at any phase of ckout: 64 bit
* pairs, a period and a half for the phase of ckout, and 4 ns to spare.
.csparam run_stop={lock_wait + 168n}

* Name the bit of the sampling instants
* Each flip-flop's tail must turn on inside this unit interval after the data edge nearest
* its forwarded clock edge (0 is the bit that edge starts) at every corner. It is the
* interval of the instants at typical, and a run never searches for it.
.param interval={clock_lead > 0 ? leading_interval : aligned_interval}
.csparam interval={interval}

* Supplies, macro and loads apart
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ibias vdd ibias 20u

* Release the loop at time zero
Vrst rst_src 0 pwl(0 {vdd} 100p 0)
Rrst rst_src rst 50

* Edge-aligned data and clock through 50 ohm
Xdata din_src prbs7_800
Rdin din_src din 50
Vckp ckp_src 0 pulse(0 {swing} {clock_lead > 0 ? period - clock_lead : 0} 100p 100p {period/2 - 100p} {period})
Vckn ckn_src 0 pulse({swing} 0 {clock_lead > 0 ? period - clock_lead : 0} 100p 100p {period/2 - 100p} {period})
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* Static codes through 50 ohm
Vdc0 dc0 0 {vdd * (floor(dcode / 1) - 2 * floor(dcode / 2))}
Vdc1 dc1 0 {vdd * (floor(dcode / 2) - 2 * floor(dcode / 4))}
Vdc2 dc2 0 {vdd * (floor(dcode / 4) - 2 * floor(dcode / 8))}
Vdc3 dc3 0 {vdd * (floor(dcode / 8) - 2 * floor(dcode / 16))}
Rdc0 dc0 dcode0 50
Rdc1 dc1 dcode1 50
Rdc2 dc2 dcode2 50
Rdc3 dc3 dcode3 50
Vvc0 vc0 0 {vdd * (floor(vcode / 1) - 2 * floor(vcode / 2))}
Vvc1 vc1 0 {vdd * (floor(vcode / 2) - 2 * floor(vcode / 4))}
Vvc2 vc2 0 {vdd * (floor(vcode / 4) - 2 * floor(vcode / 8))}
Vvc3 vc3 0 {vdd * (floor(vcode / 8) - 2 * floor(vcode / 16))}
Vvc4 vc4 0 {vdd * (floor(vcode / 16) - 2 * floor(vcode / 32))}
Rvc0 vc0 vcode0 50
Rvc1 vc1 vcode1 50
Rvc2 vc2 vcode2 50
Rvc3 vc3 vcode3 50
Rvc4 vc4 vcode4 50

XDUT din ckp ckn ibias rst dcode0 dcode1 dcode2 dcode3 vcode0 vcode1 vcode2 vcode3 vcode4 q1 q2 ckout vdd 0 ulurx

* Downstream capture, q1 on ckout falling and q2 on ckout rising
XCKB ckoutb ckout vddl 0 sg13g2_inv_1
XLQ1 lq1 lq1b ckoutb q1 vddl vddl 0 sg13g2_dfrbp_1
XLQ2 lq2 lq2b ckout q2 vddl vddl 0 sg13g2_dfrbp_1

* Start the clock path at its time-zero level to help the operating point
.nodeset v(xdut.ck_rx)=0

* Start the code registers at the static code
* The margin pairs each tail turn-on with a forwarded clock edge by counting from time
* zero, so a register that came up at another code must not add or swallow a ck_dl pulse.
.param gray0={abs(dcode - 2*floor(dcode/2) - floor(dcode/2) + 2*floor(dcode/4))}
.param gray1={abs(floor(dcode/2) - 2*floor(dcode/4) - floor(dcode/4) + 2*floor(dcode/8))}
.param gray2={abs(floor(dcode/4) - 2*floor(dcode/8) - floor(dcode/8))}
.param gray3={floor(dcode/8)}
.ic v(xdut.xdline.xcap0.net5)={vdd*gray0} v(xdut.xdline.xcap1.net5)={vdd*gray1}
.ic v(xdut.xdline.xcap2.net5)={vdd*gray2} v(xdut.xdline.xcap3.net5)={vdd*gray3}
.ic v(xdut.xdline.xreg0.net5)={vdd*gray0} v(xdut.xdline.xreg1.net5)={vdd*gray1}
.ic v(xdut.xdline.xreg2.net5)={vdd*gray2} v(xdut.xdline.xreg3.net5)={vdd*gray3}

.save v(ckout) v(lq1) v(lq2) v(vdd) i(vdd) v(ckp) v(ckn) v(din) v(xdut.vref)
.save v(xdut.xsampler.clk1) v(xdut.xsampler.clk2)

.control
set num_threads=1
tran 50p $&run_stop
set wr_singlescale
set wr_vecnames
wrdata receive.txt v(ckout) v(lq1) v(lq2) v(vdd) i(vdd) v(ckp) v(ckn) v(din) v(xdut.vref) v(xdut.xsampler.clk1) v(xdut.xsampler.clk2)
echo "interval = $&interval" > receive_interval.txt
echo "lock_s = $&lock_wait" >> receive_interval.txt
.endc
.end
