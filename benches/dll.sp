* Delay-locked loop lock and relock
.include cells/bias.spice
.include cells/clkrx.spice
.include cells/dline.spice
.include cells/dll.spice
.include cells/sampler.spice

* supply the macro
Vdd vdd 0 {vdd}

* feed the bias cell
Ibias vdd ibias 20u
Xbias ibias vbn vbp vdd 0 bias

* run the clock at 400 MHz, stop it at 100.9 ns and start it again at 200.9 ns
* The gate opens and closes in the middle of a low phase of ckp, so no edge is cut, and
* both pins are held while it is closed.
Vckfree ckp_free 0 pulse(0.4 0 0.2n 100p 100p 1150p 2500p)
Vgate gate 0 pwl(0 1 100.85n 1 100.95n 0 200.85n 0 200.95n 1)
Bckp ckp_src 0 v = v(gate) * v(ckp_free)
Bckn ckn_src 0 v = 0.4 - v(gate) * v(ckp_free)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* release rst at 2 ns
Vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Rrst rst_src rst 50

* hold data, reference and code 7
Vdin din_src 0 0
Rdin din_src din 50
Vvref vref_src 0 {vdd/6}
Rvref vref_src vref 50
Vcode_high code_high 0 {vdd}
Rdc0 code_high dcode0 50
Rdc1 code_high dcode1 50
Rdc2 code_high dcode2 50
Rdc3 0 dcode3 50

* connect the clock path and the loop
Xrx ckp ckn vbp ck_rx vdd 0 clkrx
Xdll ck_rx rst vbn vbp vbn_dl vbp_dl vdd 0 dll
Xdl ck_rx dcode0 dcode1 dcode2 dcode3 vbn_dl vbp_dl ck_dl vdd 0 dline
Xsmp din vref ck_dl q1 q2 ckout vdd 0 sampler

* load the wires between blocks
Xwire_ck_rx ck_rx 0 cparasitic c=8f
Xwire_ck_dl ck_dl 0 cparasitic c=12f
Xwire_vbn_dl vbn_dl 0 cparasitic c=10f
Xwire_vbp_dl vbp_dl 0 cparasitic c=10f

* start the clock path at the level that the clock inputs set at time zero
.nodeset v(ck_rx)={vdd} v(ck_dl)={vdd}

* start the line's registers at code 0
.ic v(xdl.xcap0.net5)=0 v(xdl.xcap1.net5)=0 v(xdl.xcap2.net5)=0 v(xdl.xcap3.net5)=0
.ic v(xdl.xreg0.net5)=0 v(xdl.xreg1.net5)=0 v(xdl.xreg2.net5)=0 v(xdl.xreg3.net5)=0

.csparam rail={0.9*vdd}

.control
set num_threads=1
save v(vdd) v(rst) v(ck_rx) v(vbn_dl) v(vbp_dl) v(xdll.run) i(vdd)
+ v(xdll.rep1) v(xdll.rep2) v(xdll.rep3) v(xdll.rep4) v(xdll.rep5)
+ v(xdll.rep6) v(xdll.rep7) v(xdll.rep8) v(xdll.rep9) v(xdll.rep10)
+ v(xdll.rep11) v(xdll.rep12) v(xdll.rep13) v(xdll.rep14) v(xdll.rep15)

* stop a loop that runs away to the upper rail
* A healthy loop drifts toward vss while the clock is stopped, never toward vdd.
stop when v(vbn_dl) > $&rail
tran 50p 300n 0 20p

* write the replica's edges for ulurx.dll
set wr_singlescale
set wr_vecnames
wrdata dll.txt v(vdd) v(rst) v(ck_rx) v(vbn_dl) v(vbp_dl) v(xdll.run)
+ v(xdll.rep1) v(xdll.rep2) v(xdll.rep3) v(xdll.rep4) v(xdll.rep5)
+ v(xdll.rep6) v(xdll.rep7) v(xdll.rep8) v(xdll.rep9) v(xdll.rep10)
+ v(xdll.rep11) v(xdll.rep12) v(xdll.rep13) v(xdll.rep14) v(xdll.rep15)
.endc
.end
