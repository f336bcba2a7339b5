* Receive run on ideal sources
* The tails of both stand-in flip-flops turn on 1876 ps after their clock crossings, in the
* middle of the unit interval after the bit that each clock edge starts. ckout is clk1
* inverted and the load flip-flops hold 0.
.param vdd=1.2 interval=1 lock_wait=10n
.include prbs7_800.inc

Vdd vdd 0 1.2
Vckp ckp 0 pulse(0 0.4 0 100p 100p 1150p 2500p)
Vckn ckn 0 pulse(0.4 0 0 100p 100p 1150p 2500p)
Xdata din prbs7_800
Vlq1 lq1 0 0
Vlq2 lq2 0 0
Vckout ckout 0 pulse(0 1.2 1936p 20p 20p 1230p 2500p)
Rload ckout 0 10k

.subckt stand_in_sampler
Vclk1 clk1 0 pulse(1.2 0 1916p 20p 20p 1230p 2500p)
Vclk2 clk2 0 pulse(1.2 0 3166p 20p 20p 1230p 2500p)
.ends stand_in_sampler

.subckt stand_in_receiver
Vvref vref 0 0.2
Xsampler stand_in_sampler
.ends stand_in_receiver

Xdut stand_in_receiver
.end
