* Stand-in vrefgen: ideal taps at k x vdd/96, with tap 5 2 mV high and tap 20 3 mV low
.subckt vrefgen vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd vss
Rload0 vcode0 vss 1meg
Rload1 vcode1 vss 1meg
Rload2 vcode2 vss 1meg
Rload3 vcode3 vss 1meg
Rload4 vcode4 vss 1meg
Bcode code vss V = u(v(vcode0) - 0.6) + 2 * u(v(vcode1) - 0.6) + 4 * u(v(vcode2) - 0.6)
+ + 8 * u(v(vcode3) - 0.6) + 16 * u(v(vcode4) - 0.6)
Btap vref vss V = v(vdd) / 96 * v(code) + 2m * (abs(v(code) - 5) < 0.5) - 3m * (abs(v(code) - 20) < 0.5)
.ends vrefgen
