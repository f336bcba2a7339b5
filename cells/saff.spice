* StrongARM flip-flop

.subckt saff inp inn clk q qb vdd vss

* tail
* At the cold corner the cross-coupled PMOS and NMOS thresholds take most of the 1.08 V
* supply, so the tail is driven hard to sit near vdd.
XMT tail clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; L 0.13 for headroom, 84 ps less clock-to-Q at cold than L 0.26

* input pair
* Each device is its own instance, so the pair gets two mismatch draws.
XMIP xr inp tail vdd sg13_lv_pmos w=16u l=0.26u ng=8 ; 4.2 um2 for 1.1 mV Vt sigma and gain over the latch mismatch
XMIN xs inn tail vdd sg13_lv_pmos w=16u l=0.26u ng=8 ; as XMIP

* cross-coupled pair
* The PMOS sit in series with the input pair, so their Vt and length mismatch reach the
* input almost one to one. Keep them at L 0.13 because a longer L costs more clock-to-Q
* at the cold corner than it saves in offset.
XMPR r s xr vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; 1 um2 for 2.2 mV Vt sigma, 76 uA/um at |vgs| 0.9 V
XMPS s r xs vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; as XMPR
XMNR r s vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; gm/ID 10 and 15 uA/um at vgs 0.5 V, 4 um for 3.8 mV Vt sigma and a faster latch
XMNS s r vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; as XMNR

* reset while clk is high
XMRR r clk vss vss sg13_lv_nmos w=0.75u l=0.13u ; 260 uA fully on, 5 ps less clock-to-Q at cold than 0.5 um
XMRS s clk vss vss sg13_lv_nmos w=0.75u l=0.13u ; as XMRR
XMRXR xr clk vss vss sg13_lv_nmos w=0.75u l=0.13u ; as XMRR
XMRXS xs clk vss vss sg13_lv_nmos w=0.75u l=0.13u ; as XMRR

* output inverters, resting high
* Both outputs rise to 0.5 to 0.6 V before they part. The low threshold lets the
* winning side switch early, while the losing output stays above 0.98 V at every corner.
XMISP sn s vdd vdd sg13_lv_pmos w=1u l=0.13u ; resting high only, kept small
XMISN sn s vss vss sg13_lv_nmos w=3u l=0.13u ; low threshold, 32 ps less clock-to-Q at cold than 1 um
XMIRP rn r vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMISP
XMIRN rn r vss vss sg13_lv_nmos w=3u l=0.13u ; as XMISN

* NAND latch
* A falling q passes both NANDs, so the set PMOS and the series NMOS carry the sizing.
XMQP1 q sn vdd vdd sg13_lv_pmos w=2u l=0.13u ; 350 uA into a dfrbp D pin and wire
XMQP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ; holds only
XMQN1 q sn nq vss sg13_lv_nmos w=1.5u l=0.13u ; series pair, 13 ps less on the falling edge at cold than 1 um
XMQN2 nq qb vss vss sg13_lv_nmos w=1.5u l=0.13u ; as XMQN1
XMBP1 qb rn vdd vdd sg13_lv_pmos w=2u l=0.13u ; as XMQP1
XMBP2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMQP2
XMBN1 qb rn nqb vss sg13_lv_nmos w=1.5u l=0.13u ; as XMQN1
XMBN2 nqb q vss vss sg13_lv_nmos w=1.5u l=0.13u ; as XMQN1

.ends saff
