* Delay-locked loop lock and relock
.include cells/bias.spice
.include cells/clkrx.spice
.include cells/dline.spice
.include cells/dll.spice

* supply the macro
Vdd vdd 0 {vdd}

* feed the bias cell
Ibias vdd ibias 20u
Xbias ibias vbn vbp vdd 0 bias

* Timing of the run
* The clock stops for 100 ns once the loop has locked and starts again, and the run ends
* when the relock has been settled for 16 cycles at the slowest corner.
.param gap_cycle=60
.param gap_start={0.875n + 2.5n*gap_cycle} gap_end={gap_start + 100n}
.param run_stop={gap_end + 170n}
.csparam run_stop={run_stop}
.csparam run_ns={run_stop*1e9}
.csparam runaway={0.6*vdd}
.csparam half={vdd/2}

* run the clock at 400 MHz, stopped from gap_start to gap_end
* The gate opens and closes in the middle of a low phase of ckp, so no edge is cut, and
* both pins are held while it is closed.
Vckfree ckp_free 0 pulse(0.4 0 0.2n 100p 100p 1150p 2500p)
Vgate gate 0 pwl(0 1 {gap_start - 50p} 1 {gap_start + 50p} 0 {gap_end - 50p} 0 {gap_end + 50p} 1)
Bckp ckp_src 0 v = v(gate) * v(ckp_free)
Bckn ckn_src 0 v = 0.4 - v(gate) * v(ckp_free)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* release rst at 2 ns
Vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Rrst rst_src rst 50

* hold code 7
Vcode_high code_high 0 {vdd}
Rdc0 code_high dcode0 50
Rdc1 code_high dcode1 50
Rdc2 code_high dcode2 50
Rdc3 0 dcode3 50

* connect the clock path and the loop
Xrx ckp ckn vbp ck_rx vdd 0 clkrx
Xdll ck_rx rst vbn vbp vbn_dl vbp_dl vdd 0 dll
Xdl ck_rx dcode0 dcode1 dcode2 dcode3 vbn_dl vbp_dl ck_dl vdd 0 dline

* load the wires between blocks
Xwire_ck_rx ck_rx 0 cparasitic c=16f
Xwire_ck_dl ck_dl 0 cparasitic c=12f
Xload_ck_dl ck_dl 0 cparasitic c=6f
Xwire_vbn_dl vbn_dl 0 cparasitic c=10f
Xwire_vbp_dl vbp_dl 0 cparasitic c=10f

* start the clock path at the level that the clock inputs set at time zero
.nodeset v(ck_rx)={vdd} v(ck_dl)={vdd}

* start the line's registers at code 0
.ic v(xdl.xcap0.net5)=0 v(xdl.xcap1.net5)=0 v(xdl.xcap2.net5)=0 v(xdl.xcap3.net5)=0
.ic v(xdl.xreg0.net5)=0 v(xdl.xreg1.net5)=0 v(xdl.xreg2.net5)=0 v(xdl.xreg3.net5)=0

* watch for a loop that has run away once each start-up has passed
* A healthy loop brings vbn_dl below 0.5 V within 30 ns of each release at every corner
* and drifts toward vss while the clock is stopped. A loop with its feedback reversed
* parks vbn_dl near 0.9 V, where the down sink's current matches the up source's.
Vwatch watch 0 pwl(0 0 30n 0 30.1n 1 {gap_start} 1 {gap_start + 0.1n} 0 {gap_end + 40n} 0 {gap_end + 40.1n} 1)

.control
set num_threads=1
save v(vdd) v(rst) v(ck_rx) v(watch) v(vbn_dl) v(vbp_dl) v(xdll.run) i(vdd) v(xdll.rep0)
+ v(xdll.rep1) v(xdll.rep2) v(xdll.rep3) v(xdll.rep4) v(xdll.rep5)
+ v(xdll.rep6) v(xdll.rep7) v(xdll.rep8) v(xdll.rep9) v(xdll.rep10)
+ v(xdll.rep11) v(xdll.rep12) v(xdll.rep13) v(xdll.rep14) v(xdll.rep15)

* stop a loop that has run away, and record the planned length
echo "run_ns = $&run_ns" > dll_run.txt
stop when v(vbn_dl) > $&runaway when v(watch) > 0.5
tran 50p $&run_stop 0 20p

* write the replica's edges for ulurx.dll
set wr_singlescale
set wr_vecnames
wrdata dll.txt v(vdd) v(rst) v(ck_rx) v(vbn_dl) v(vbp_dl) v(xdll.run) v(xdll.rep0)
+ v(xdll.rep1) v(xdll.rep2) v(xdll.rep3) v(xdll.rep4) v(xdll.rep5)
+ v(xdll.rep6) v(xdll.rep7) v(xdll.rep8) v(xdll.rep9) v(xdll.rep10)
+ v(xdll.rep11) v(xdll.rep12) v(xdll.rep13) v(xdll.rep14) v(xdll.rep15)
.endc
.end
