* StrongARM flip-flop

.subckt saff inp inn clk q qb vdd vss

* tail
* The tail limits the current so that the pair integrates at |vgs| near 0.75 V. A full
* switch lets the tail rise to 1.1 V, and at gm/ID 3.6 the latch decides on its own mismatch.
XMT tail clk vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 ; 90 uA/um fully on at L 0.26, half of L 0.13, tail 0.95 V at tt

* input pair
* Each device is its own instance, so the pair gets two mismatch draws.
XMIP xr inp tail vdd sg13_lv_pmos w=16u l=0.26u ng=8 ; 4.2 um2 for 1.1 mV Vt sigma, gm/ID 5.2 and 21 uA/um at |vgs| 0.75 V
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
XMRR r clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; 176 uA fully on, clears 10 fF within 0.1 ns
XMRS s clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XMRR
XMRXR xr clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XMRR
XMRXS xs clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XMRR

* output inverters, resting high
* Both outputs rise to 0.5 to 0.6 V before they part. The inverters switch only on
* the winning side (the losing one stays above 1.0 V at tt, fast and cold).
XMISP sn s vdd vdd sg13_lv_pmos w=1u l=0.13u ; 173 uA/um against the NMOS 352 uA/um at full gate
XMISN sn s vss vss sg13_lv_nmos w=1u l=0.13u ; equal load on s and r
XMIRP rn r vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMISP
XMIRN rn r vss vss sg13_lv_nmos w=1u l=0.13u ; as XMISN

* NAND latch
XMQP1 q sn vdd vdd sg13_lv_pmos w=1u l=0.13u ; 173 uA into a dfrbp D pin and wire
XMQP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMQP1
XMQN1 q sn nq vss sg13_lv_nmos w=1u l=0.13u ; two in series match one PMOS
XMQN2 nq qb vss vss sg13_lv_nmos w=1u l=0.13u ; as XMQN1
XMBP1 qb rn vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMQP1
XMBP2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMQP1
XMBN1 qb rn nqb vss sg13_lv_nmos w=1u l=0.13u ; as XMQN1
XMBN2 nqb q vss vss sg13_lv_nmos w=1u l=0.13u ; as XMQN1

.ends saff
