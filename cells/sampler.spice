* DDR sampler
.include saff.spice

.subckt sampler din vref ck_dl q1 q2 ckout vdd vss

* odd chain, q1 samples as ck_dl rises
XMA1P a1 ck_dl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; twice the NMOS, 4.5 fF on ck_dl with the even chain
XMA1N a1 ck_dl vss vss sg13_lv_nmos w=0.75u l=0.13u ; 264 uA at full gate
XMA2P a2 a1 vdd vdd sg13_lv_pmos w=3u l=0.13u ; fan-out 2
XMA2N a2 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u ; fan-out 2
XMA3P clk1 a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; 0.7 mA resets the flip-flop
XMA3N clk1 a2 vss vss sg13_lv_nmos w=4u l=0.13u ; 1.4 mA turns the tail on, about 40 fF on clk1

* even chain, q2 samples as ck_dl falls
* B1 is smaller than A1 so that one stage here takes as long as two there, which
* holds the sampling instants within 10 ps of half a period at every corner.
XMB1P b1 ck_dl vdd vdd sg13_lv_pmos w=1u l=0.13u ; 173 uA into the 8 um of B2
XMB1N b1 ck_dl vss vss sg13_lv_nmos w=0.5u l=0.13u ; half the PMOS
XMB2P clk2 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; as XMA3P
XMB2N clk2 b1 vss vss sg13_lv_nmos w=4u l=0.13u ; as XMA3N

* reference input
* The tail turn-on kicks both input gates alike. din is restored through its 50 ohm
* source, so the same resistance in the vref path gives both gates the same kick,
* where the 6 pF behind vref alone held it and left 14 mV of offset at the fast corner.
XRV vref vref_l vss rppd w=6u l=0.9u ; 50 ohm at typical, as the data source

* flip-flops
XF1 din vref_l clk1 q1 q1b vdd vss saff
XF2 din vref_l clk2 q2 q2b vdd vss saff

* clock out, with a matching dummy on clk2
XMOP ckout clk1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; 350 uA into a dfrbp clock pin and wire
XMON ckout clk1 vss vss sg13_lv_nmos w=1u l=0.13u ; 350 uA, equal edges
XMDP ckdummy clk2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; as XMOP
XMDN ckdummy clk2 vss vss sg13_lv_nmos w=1u l=0.13u ; as XMON

.ends sampler
