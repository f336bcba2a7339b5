* Reference ladder and tap mux

* Eight ladder units
* 127 ohm a unit puts 98 uA through 96 units at 1.2 V (rppd 260 ohm/sq, 12 ohm a head at 3 um)
.subckt vref_ladder8 n0 n1 n2 n3 n4 n5 n6 n7 n8 vss
XR1 n0 n1 vss rppd w=3u l=1.2u
XR2 n1 n2 vss rppd w=3u l=1.2u
XR3 n2 n3 vss rppd w=3u l=1.2u
XR4 n3 n4 vss rppd w=3u l=1.2u
XR5 n4 n5 vss rppd w=3u l=1.2u
XR6 n5 n6 vss rppd w=3u l=1.2u
XR7 n6 n7 vss rppd w=3u l=1.2u
XR8 n7 n8 vss rppd w=3u l=1.2u
.ends vref_ladder8

* Two-way transmission-gate mux
* Taps sit below 400 mV, so the NMOS half carries the current (gate drive 0.7 V or more)
.subckt vref_mux2 a0 a1 y sel selb vdd vss
XN0 a0 selb y vss sg13_lv_nmos w=24u l=0.13u  $ about 75 ohm on, five in series are a seventh of the 2.7 kohm ladder at tap 31
XP0 a0 sel y vdd sg13_lv_pmos w=1u l=0.13u  $ only leaks near ground, kept small to load the tree little
XN1 a1 sel y vss sg13_lv_nmos w=24u l=0.13u  $ as XN0
XP1 a1 selb y vdd sg13_lv_pmos w=1u l=0.13u  $ as XP0
.ends vref_mux2

.subckt vref_inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ static select, minimum drive
XN y a vss vss sg13_lv_nmos w=0.3u l=0.13u  $ static select, minimum drive
.ends vref_inv

.subckt vrefgen vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd vss

* Lower 32 units carry the taps
XL0 vss t1 t2 t3 t4 t5 t6 t7 t8 vss vref_ladder8
XL1 t8 t9 t10 t11 t12 t13 t14 t15 t16 vss vref_ladder8
XL2 t16 t17 t18 t19 t20 t21 t22 t23 t24 vss vref_ladder8
XL3 t24 t25 t26 t27 t28 t29 t30 t31 t32 vss vref_ladder8

* Upper 64 units close the ladder to vdd
XU0 t32 u0a u0b u0c u0d u0e u0f u0g u8 vss vref_ladder8
XU1 u8 u1a u1b u1c u1d u1e u1f u1g u16 vss vref_ladder8
XU2 u16 u2a u2b u2c u2d u2e u2f u2g u24 vss vref_ladder8
XU3 u24 u3a u3b u3c u3d u3e u3f u3g u32 vss vref_ladder8
XU4 u32 u4a u4b u4c u4d u4e u4f u4g u40 vss vref_ladder8
XU5 u40 u5a u5b u5c u5d u5e u5f u5g u48 vss vref_ladder8
XU6 u48 u6a u6b u6c u6d u6e u6f u6g u56 vss vref_ladder8
XU7 u56 u7a u7b u7c u7d u7e u7f u7g vdd vss vref_ladder8

* Select complements
XI0 vcode0 vcode0b vdd vss vref_inv
XI1 vcode1 vcode1b vdd vss vref_inv
XI2 vcode2 vcode2b vdd vss vref_inv
XI3 vcode3 vcode3b vdd vss vref_inv
XI4 vcode4 vcode4b vdd vss vref_inv

* Level 0 picks within each tap pair
XA0 vss t1 a0 vcode0 vcode0b vdd vss vref_mux2
XA1 t2 t3 a1 vcode0 vcode0b vdd vss vref_mux2
XA2 t4 t5 a2 vcode0 vcode0b vdd vss vref_mux2
XA3 t6 t7 a3 vcode0 vcode0b vdd vss vref_mux2
XA4 t8 t9 a4 vcode0 vcode0b vdd vss vref_mux2
XA5 t10 t11 a5 vcode0 vcode0b vdd vss vref_mux2
XA6 t12 t13 a6 vcode0 vcode0b vdd vss vref_mux2
XA7 t14 t15 a7 vcode0 vcode0b vdd vss vref_mux2
XA8 t16 t17 a8 vcode0 vcode0b vdd vss vref_mux2
XA9 t18 t19 a9 vcode0 vcode0b vdd vss vref_mux2
XA10 t20 t21 a10 vcode0 vcode0b vdd vss vref_mux2
XA11 t22 t23 a11 vcode0 vcode0b vdd vss vref_mux2
XA12 t24 t25 a12 vcode0 vcode0b vdd vss vref_mux2
XA13 t26 t27 a13 vcode0 vcode0b vdd vss vref_mux2
XA14 t28 t29 a14 vcode0 vcode0b vdd vss vref_mux2
XA15 t30 t31 a15 vcode0 vcode0b vdd vss vref_mux2

* Levels 1 to 4
XB0 a0 a1 b0 vcode1 vcode1b vdd vss vref_mux2
XB1 a2 a3 b1 vcode1 vcode1b vdd vss vref_mux2
XB2 a4 a5 b2 vcode1 vcode1b vdd vss vref_mux2
XB3 a6 a7 b3 vcode1 vcode1b vdd vss vref_mux2
XB4 a8 a9 b4 vcode1 vcode1b vdd vss vref_mux2
XB5 a10 a11 b5 vcode1 vcode1b vdd vss vref_mux2
XB6 a12 a13 b6 vcode1 vcode1b vdd vss vref_mux2
XB7 a14 a15 b7 vcode1 vcode1b vdd vss vref_mux2
XC0 b0 b1 c0 vcode2 vcode2b vdd vss vref_mux2
XC1 b2 b3 c1 vcode2 vcode2b vdd vss vref_mux2
XC2 b4 b5 c2 vcode2 vcode2b vdd vss vref_mux2
XC3 b6 b7 c3 vcode2 vcode2b vdd vss vref_mux2
XD0 c0 c1 d0 vcode3 vcode3b vdd vss vref_mux2
XD1 c2 c3 d1 vcode3 vcode3b vdd vss vref_mux2
XE0 d0 d1 vref vcode4 vcode4b vdd vss vref_mux2

* Decoupling against kickback
* 6 x 1.01 pF (1.5 fF/um2) holds the kick of both flip-flops on toggling data within
* the error row at codes 16 and 4, and the ladder at a third of its former resistance
* keeps settling where it was.
XCD0 vref vss cap_cmim w=26u l=26u
XCD1 vref vss cap_cmim w=26u l=26u
XCD2 vref vss cap_cmim w=26u l=26u
XCD3 vref vss cap_cmim w=26u l=26u
XCD4 vref vss cap_cmim w=26u l=26u
XCD5 vref vss cap_cmim w=26u l=26u

* Estimated wiring of the tree and the run to the sampler
XW0 vref vss cparasitic c=20f
.ends vrefgen
