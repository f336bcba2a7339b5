* Clock receiver testbench

.include cells/bias.spice
.include cells/clkrx.spice
.include cells/dline.spice

.param period=2.5n edge=100p swing=0.4 step=1p
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam period={period}
.csparam step={step}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddl vddl 0 {vdd}

* bias current taken from vdd
Ibias vdd ibias 20u
Xbias ibias vbn vbp vdd vss bias

* clock through 50 ohm
Vckp ckp_source 0 PULSE(0 {swing} 200p {edge} {edge} {period/2-edge} {period})
Vckn ckn_source 0 PULSE({swing} 0 200p {edge} {edge} {period/2-edge} {period})
Rckp ckp_source ckp 50
Rckn ckn_source ckn 50

Xdut ckp ckn vbp ck_rx vdd vss clkrx

* next stages on their own supply, delay code 0, and the top cell's wire load
Xwire ck_rx vss cparasitic c=16f
Xnext ck_rx vss vss vss vss vbn vbp ck_dl vddl vss dline

* first cell of the loop's replica line, loaded as its next cell and tap buffer load it
Xreplica ck_rx replica_tap vbn vbp vddl vss dline_cell
Xreplica_next replica_tap replica_mid vbn vbp vddl vss dline_starved
Xreplica_buffer replica_tap replica_leaf vddl vss dline_tap

* The operating point fails to converge with the delay line attached unless ck_rx starts
* at the level that the clock inputs set at time zero.
.nodeset v(ck_rx)=0

.control
set num_threads=1

* Defaults that fail the checks if a step below does not run.
let samples = -1
let rises_in = -1
let falls_in = -1
let rises_out = -1
let falls_out = -1
let delay = -1
let early = 1
let duty = -1
let power = -1
let ripple = -1
let output = 0

* Allow 10 ps steps and sample on a 1 ps grid
tran $&step 15n 0 10p

* sample cycles 3 to 5 on a uniform grid
linearize v(ckp) v(ckn) v(ck_rx) v(vbp) vdd#branch
let first = 2 * $&period / $&step
let last = 5 * $&period / $&step - 1
let count = last - first + 1
let clock_in = (v(ckp)[first,last] - v(ckn)[first,last]) gt 0
let clock_out = v(ck_rx)[first,last] gt $&half
let supply_current = vdd#branch[first,last]
let output = v(ck_rx)[first,last]
let samples = length(clock_in)

* count edges in the window
let change_in = clock_in[1,count-1] - clock_in[0,count-2]
let change_out = clock_out[1,count-1] - clock_out[0,count-2]
let rises_in = mean(change_in gt 0.5) * (count - 1)
let falls_in = mean(change_in lt -0.5) * (count - 1)
let rises_out = mean(change_out gt 0.5) * (count - 1)
let falls_out = mean(change_out lt -0.5) * (count - 1)

* Disagreement of input and output sign over whole cycles is the sum of rise and fall delay,
* so half of its mean per cycle is the mean delay. This holds while the delay stays below
* a quarter period and ck_rx still holds its old level at each input edge, which are checked.
* The disagreement alone cannot tell a late ck_rx from an early or inverted one.
let delay = 1e12 * mean(abs(clock_in - clock_out)) * $&period / 2
let early = mean((change_in gt 0.5) * clock_out[1,count-1] + (change_in lt -0.5) * (1 - clock_out[1,count-1])) * (count - 1)
let duty = 100 * abs(mean(clock_out) - 0.5)
let power = -1e3 * mean(supply_current) * $&supply
let ripple = 1e3 * (vecmax(v(vbp)[first,last]) - vecmin(v(vbp)[first,last]))

* check every measure
let failed = 0
if samples <> count
  echo "error: the run ends inside the measured cycles"
  let failed = 1
end
if abs(rises_in - 3) > 0.1 | abs(falls_in - 3) > 0.1
  echo "error: clock input has $&rises_in rises and $&falls_in falls in three cycles"
  let failed = 1
end
if abs(rises_out - 3) > 0.1 | abs(falls_out - 3) > 0.1
  echo "error: ck_rx has $&rises_out rises and $&falls_out falls in three cycles"
  let failed = 1
end
if vecmax(output) < 0.9 * $&supply | vecmin(output) > 0.1 * $&supply
  echo "error: ck_rx does not reach CMOS levels"
  let failed = 1
end
if early > 0.5 | delay < 0 | delay > 1e12 * $&period / 4
  echo "error: ck_rx is not in phase with ckp"
  let failed = 1
end
if power <= 0 | duty < 0
  echo "error: no supply current"
  let failed = 1
end
if failed
  quit 1
end

* report figures
echo "delay_ps = $&delay"
echo "duty_error_pct = $&duty"
echo "power_mw = $&power"
echo "vbp ripple (mV): $&ripple"
quit 0
.endc

.end
