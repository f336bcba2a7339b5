* Delay line delay per code
.include cells/bias.spice
.include cells/clkrx.spice
.include cells/dline.spice
.include cells/dll.spice
.include cells/sampler.spice

.include benches/lock_wait.inc
.param code_start={2.5n*ceil(lock_wait/2.5n)}
.csparam code_start={code_start}
.csparam run_stop={code_start + 70n}

* supply the macro
Vdd vdd 0 {vdd}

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

* step the code from 0 to 15 through 50 ohm after the lock wait
* Code 0 is held for two clock periods and every later code for one and a half, so that
* the select register holds each code over one or two whole high phases of ck_dl even
* where a code change lands on a capture edge. Code 15 is held to the end of the run.
Vdc0 dc0 0 pwl(0 0 5n 0 5.1n {vdd} 8.75n {vdd} 8.85n 0 12.5n 0 12.6n {vdd} 16.25n {vdd}
+ 16.35n 0 20n 0 20.1n {vdd} 23.75n {vdd} 23.85n 0 27.5n 0 27.6n {vdd} 31.25n {vdd} 31.35n 0
+ 35n 0 35.1n {vdd} 38.75n {vdd} 38.85n 0 42.5n 0 42.6n {vdd} 46.25n {vdd} 46.35n 0 50n 0
+ 50.1n {vdd} 53.75n {vdd} 53.85n 0 57.5n 0 57.6n {vdd}) td={code_start}
Vdc1 dc1 0 pwl(0 0 8.75n 0 8.85n {vdd} 16.25n {vdd} 16.35n 0 23.75n 0 23.85n {vdd}
+ 31.25n {vdd} 31.35n 0 38.75n 0 38.85n {vdd} 46.25n {vdd} 46.35n 0 53.75n 0 53.85n {vdd}) td={code_start}
Vdc2 dc2 0 pwl(0 0 16.25n 0 16.35n {vdd} 31.25n {vdd} 31.35n 0 46.25n 0 46.35n {vdd}) td={code_start}
Vdc3 dc3 0 pwl(0 0 31.25n 0 31.35n {vdd}) td={code_start}
Rdc0 dc0 dcode0 50
Rdc1 dc1 dcode1 50
Rdc2 dc2 dcode2 50
Rdc3 dc3 dcode3 50

* Start the clock path at the level that the clock inputs set at time zero
* Without it the operating point at typical fails to converge with the drawn sampler.
.nodeset v(ck_rx)={vdd} v(ck_dl)={vdd}

* start both registers at code 0
* The clock starts high, so the master latches follow their D inputs at the operating
* point, and only the slave latches need an initial state.
.ic v(xdl.xcap0.net5)=0 v(xdl.xcap1.net5)=0 v(xdl.xcap2.net5)=0 v(xdl.xcap3.net5)=0
.ic v(xdl.xreg0.net5)=0 v(xdl.xreg1.net5)=0 v(xdl.xreg2.net5)=0 v(xdl.xreg3.net5)=0

.control
set num_threads=1
save v(ckp) v(ck_dl) v(vdd) v(xdl.reg0) v(xdl.reg1) v(xdl.reg2) v(xdl.reg3) v(xsmp.clk1)
* Cap the internal step at 20 ps. With the kit's default tolerance the step control alone
* let the crossings of the starved ramps wander by up to 20 ps from code to code.
tran 50p $&run_stop 0 20p

* write the edges, the select register and the lock wait for ulurx.delay
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(ckp) v(ck_dl) v(vdd) v(xdl.reg0) v(xdl.reg1) v(xdl.reg2) v(xdl.reg3) v(xsmp.clk1)
echo "lock_s = $&code_start" > delay_lock.txt
.endc
.end
