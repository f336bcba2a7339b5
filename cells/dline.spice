* Current-starved delay line

* starved inverter
.subckt dline_starved in out vbn vbp vdd vss
XMSP sp vbp vdd vdd sg13_lv_pmos w=12u l=0.25u ng=2 ; 60 uA, short so that vbp_dl carries a quarter of the gate area of 0.5 um, vdsat 0.18 V
XMP out in sp vdd sg13_lv_pmos w=1.4u l=0.13u ; 43 uA/um, |vgs| 0.77 V tt (0.86 V cold), fan-out load about 5 fF
XMN out in sn vss sg13_lv_nmos w=0.7u l=0.13u ; 86 uA/um, vgs 0.8 V tt (0.88 V cold), half the PMOS
XMSN sn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; 60 uA, 3x the vbn diode at 5 uA/um, gm/ID 12.5, vdsat 0.15 V
XCout out vss cparasitic c=0.5f
.ends dline_starved

* delay cell, one step
* The switches conduct their 60 uA only late in the input ramp at the slow corners, so the
* step there is about twice the fast one. The currents centre the step between 83 ps (the
* span at fast) and 200 ps (the step at slow and cold). The delay table gives 69 ps a
* stage at 40 uA into 5 fF; at 60 uA each stage here takes about 58 ps at typical.
.subckt dline_cell in out vbn vbp vdd vss
Xfirst in mid vbn vbp vdd vss dline_starved
Xsecond mid out vbn vbp vdd vss dline_starved

* load mid like a tap
* Without this copy of the tap buffer input, the rising and falling edges of a cell differ
* by 4 ps, which adds up to about 60 ps of duty error over the line.
XMDN dummy mid vss vss sg13_lv_nmos w=0.15u l=0.13u ; 3/4 of the tap buffer input balances the edges
XMDP dummy mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; twice the NMOS
.ends dline_cell

* tap buffer
* A single inverter. The mux after it restores the polarity, and a second stage here
* would load the input stage more than the mux input does.
.subckt dline_tap in out vdd vss
XMN1 out in vss vss sg13_lv_nmos w=0.2u l=0.13u ; small load on the tap, 1 fF
XMP1 out in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; twice the NMOS
XCout out vss cparasitic c=0.5f
.ends dline_tap

* tristate inverter of the first level, enable next to the group wire
.subckt dline_tri in out en en_b vdd vss
XMP p in vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; rising group edge within 10 ps of the falling one
XMPE out en_b p vdd sg13_lv_pmos w=1.4u l=0.13u ; as XMP
XMNE out en n vss sg13_lv_nmos w=0.8u l=0.13u ; as XMN
XMN n in vss vss sg13_lv_nmos w=0.8u l=0.13u ; 2.2 um on the tap buffer, fan-out 3.7
.ends dline_tri

* gate of the second level
.subckt dline_nand2 a b out vdd vss
XMNA out a n vss sg13_lv_nmos w=1.6u l=0.13u ; group input next to the output
XMNB n b vss vss sg13_lv_nmos w=1.6u l=0.13u ; enable, static while the clock runs
XMPA out a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; one PMOS pulls up, so equal to the stacked NMOS
XMPB out b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; as XMPA
.ends dline_nand2

* root gate, drives ck_dl
* The pull-down is two stacks in opposite order, so that the four groups sit at the same
* mean height and the step at a group boundary matches the rest.
.subckt dline_nand4 a b c d out vdd vss
XMNA1 out a n11 vss sg13_lv_nmos w=2.5u l=0.13u ; half of 5 um, four in series, 1.25 um effective into about 25 fF
XMNB1 n11 b n12 vss sg13_lv_nmos w=2.5u l=0.13u ; as XMNA1
XMNC1 n12 c n13 vss sg13_lv_nmos w=2.5u l=0.13u ; as XMNA1
XMND1 n13 d vss vss sg13_lv_nmos w=2.5u l=0.13u ; as XMNA1
XMND2 out d n21 vss sg13_lv_nmos w=2.5u l=0.13u ; as XMNA1
XMNC2 n21 c n22 vss sg13_lv_nmos w=2.5u l=0.13u ; as XMNA1
XMNB2 n22 b n23 vss sg13_lv_nmos w=2.5u l=0.13u ; as XMNA1
XMNA2 n23 a vss vss sg13_lv_nmos w=2.5u l=0.13u ; as XMNA1
XMPA out a vdd vdd sg13_lv_pmos w=3.5u l=0.13u ; balances the rising and falling ck_dl edges
XMPB out b vdd vdd sg13_lv_pmos w=3.5u l=0.13u ; as XMPA
XMPC out c vdd vdd sg13_lv_pmos w=3.5u l=0.13u ; as XMPA
XMPD out d vdd vdd sg13_lv_pmos w=3.5u l=0.13u ; as XMPA
.ends dline_nand4

.subckt dline ck_rx dcode0 dcode1 dcode2 dcode3 vbn vbp ck_dl vdd vss

* chain the cells, tap k after cell k+1
Xcell1 ck_rx tap0 vbn vbp vdd vss dline_cell
Xcell2 tap0 tap1 vbn vbp vdd vss dline_cell
Xcell3 tap1 tap2 vbn vbp vdd vss dline_cell
Xcell4 tap2 tap3 vbn vbp vdd vss dline_cell
Xcell5 tap3 tap4 vbn vbp vdd vss dline_cell
Xcell6 tap4 tap5 vbn vbp vdd vss dline_cell
Xcell7 tap5 tap6 vbn vbp vdd vss dline_cell
Xcell8 tap6 tap7 vbn vbp vdd vss dline_cell
Xcell9 tap7 tap8 vbn vbp vdd vss dline_cell
Xcell10 tap8 tap9 vbn vbp vdd vss dline_cell
Xcell11 tap9 tap10 vbn vbp vdd vss dline_cell
Xcell12 tap10 tap11 vbn vbp vdd vss dline_cell
Xcell13 tap11 tap12 vbn vbp vdd vss dline_cell
Xcell14 tap12 tap13 vbn vbp vdd vss dline_cell
Xcell15 tap13 tap14 vbn vbp vdd vss dline_cell
Xcell16 tap14 tap15 vbn vbp vdd vss dline_cell

* load the last tap as a next cell would
Xend tap15 end_mid vbn vbp vdd vss dline_starved
XMEN end_out end_mid vss vss sg13_lv_nmos w=0.7u l=0.13u ; gate of the second stage switch
XMEP end_out end_mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; gate of the second stage switch

* buffer tap k onto leaf Gray(k)
Xtap0 tap0 leaf0 vdd vss dline_tap
Xtap1 tap1 leaf1 vdd vss dline_tap
Xtap2 tap2 leaf3 vdd vss dline_tap
Xtap3 tap3 leaf2 vdd vss dline_tap
Xtap4 tap4 leaf6 vdd vss dline_tap
Xtap5 tap5 leaf7 vdd vss dline_tap
Xtap6 tap6 leaf5 vdd vss dline_tap
Xtap7 tap7 leaf4 vdd vss dline_tap
Xtap8 tap8 leaf12 vdd vss dline_tap
Xtap9 tap9 leaf13 vdd vss dline_tap
Xtap10 tap10 leaf15 vdd vss dline_tap
Xtap11 tap11 leaf14 vdd vss dline_tap
Xtap12 tap12 leaf10 vdd vss dline_tap
Xtap13 tap13 leaf11 vdd vss dline_tap
Xtap14 tap14 leaf9 vdd vss dline_tap
Xtap15 tap15 leaf8 vdd vss dline_tap

* select four taps onto each group wire
* The first level takes tap buffer k on leaf Gray(k) through a tristate inverter, enabled
* by the low two select bits. A select change moves between two taps that are both low,
* so the old and the new driver both hold the group wire low and no runt can form.
Xfirst0 leaf0 group0 first_en0 first_en0_b vdd vss dline_tri
Xfirst1 leaf1 group0 first_en1 first_en1_b vdd vss dline_tri
Xfirst2 leaf2 group0 first_en2 first_en2_b vdd vss dline_tri
Xfirst3 leaf3 group0 first_en3 first_en3_b vdd vss dline_tri
Xfirst4 leaf4 group1 first_en0 first_en0_b vdd vss dline_tri
Xfirst5 leaf5 group1 first_en1 first_en1_b vdd vss dline_tri
Xfirst6 leaf6 group1 first_en2 first_en2_b vdd vss dline_tri
Xfirst7 leaf7 group1 first_en3 first_en3_b vdd vss dline_tri
Xfirst8 leaf8 group2 first_en0 first_en0_b vdd vss dline_tri
Xfirst9 leaf9 group2 first_en1 first_en1_b vdd vss dline_tri
Xfirst10 leaf10 group2 first_en2 first_en2_b vdd vss dline_tri
Xfirst11 leaf11 group2 first_en3 first_en3_b vdd vss dline_tri
Xfirst12 leaf12 group3 first_en0 first_en0_b vdd vss dline_tri
Xfirst13 leaf13 group3 first_en1 first_en1_b vdd vss dline_tri
Xfirst14 leaf14 group3 first_en2 first_en2_b vdd vss dline_tri
Xfirst15 leaf15 group3 first_en3 first_en3_b vdd vss dline_tri

* estimate the group wires by their span of four cells
XCgroup0 group0 vss cparasitic c=1.5f
XCgroup1 group1 vss cparasitic c=1.5f
XCgroup2 group2 vss cparasitic c=1.5f
XCgroup3 group3 vss cparasitic c=1.5f

* pick one group and drive ck_dl
* The second level is an AND-OR gate (NAND into NAND), with the group wires low while a
* high select bit changes, so it passes no runt either. The root gate drives ck_dl itself.
Xsecond0 group0 second_en0 pick0 vdd vss dline_nand2
Xsecond1 group1 second_en1 pick1 vdd vss dline_nand2
Xsecond2 group2 second_en2 pick2 vdd vss dline_nand2
Xsecond3 group3 second_en3 pick3 vdd vss dline_nand2
Xroot pick0 pick1 pick2 pick3 ck_dl vdd vss dline_nand4

* convert the code to Gray
Xgray0 gray0 dcode0 dcode1 vdd vss sg13g2_xor2_1
Xgray1 gray1 dcode1 dcode2 vdd vss sg13g2_xor2_1
Xgray2 gray2 dcode2 dcode3 vdd vss sg13g2_xor2_1
Xgray3 gray3 dcode3 vdd vss sg13g2_buf_1

* capture the code in the low phase of ck_dl
* dcode must settle within 1.2 ns after ckout rises and may change from that edge on.
* The capture edge comes about 0.45 ns (fast) to 1 ns (slow) after ck_dl falls, which
* centres it between the 1.2 ns contract and the next ckout edge.
Xcapinv ck_dl_b ck_dl vdd vss sg13g2_inv_1
Xcapdly1 ck_dl_d ck_dl_b vdd vss sg13g2_dlygate4sd3_1
Xcapdly2 ck_cap ck_dl_d vdd vss sg13g2_dlygate4sd3_1
Xcap0 cap0 ck_cap gray0 vdd vdd vss sg13g2_dfrbpq_1
Xcap1 cap1 ck_cap gray1 vdd vdd vss sg13g2_dfrbpq_1
Xcap2 cap2 ck_cap gray2 vdd vdd vss sg13g2_dfrbpq_1
Xcap3 cap3 ck_cap gray3 vdd vdd vss sg13g2_dfrbpq_1

* load the select register as ck_dl falls
* The taps fall about 0.3 ns (tt) before ck_dl, and the register and decoder take as long
* again, so a select change lands about 0.6 ns into the low phase of the taps. A one-code
* step then moves one select bit while the old and new taps are low.
Xreg0 reg0 ck_dl_b cap0 vdd vdd vss sg13g2_dfrbpq_1
Xreg1 reg1 ck_dl_b cap1 vdd vdd vss sg13g2_dfrbpq_1
Xreg2 reg2 ck_dl_b cap2 vdd vdd vss sg13g2_dfrbpq_1
Xreg3 reg3 ck_dl_b cap3 vdd vdd vss sg13g2_dfrbpq_1

* drive the select lines
Xsel0b sel0_b reg0 vdd vss sg13g2_inv_2
Xsel0 sel0 sel0_b vdd vss sg13g2_inv_2
Xsel1b sel1_b reg1 vdd vss sg13g2_inv_2
Xsel1 sel1 sel1_b vdd vss sg13g2_inv_2
Xsel2b sel2_b reg2 vdd vss sg13g2_inv_2
Xsel2 sel2 sel2_b vdd vss sg13g2_inv_2
Xsel3b sel3_b reg3 vdd vss sg13g2_inv_2
Xsel3 sel3 sel3_b vdd vss sg13g2_inv_2

* decode the enables
* The enables change one at a time, since the register holds a Gray code.
Xfirst_en0 first_en0 sel0 sel1 vdd vss sg13g2_nor2_1
Xfirst_en1 first_en1 sel0_b sel1 vdd vss sg13g2_nor2_1
Xfirst_en2 first_en2 sel0 sel1_b vdd vss sg13g2_nor2_1
Xfirst_en3 first_en3 sel0_b sel1_b vdd vss sg13g2_nor2_1
Xfirst_en0b first_en0_b sel0_b sel1_b vdd vss sg13g2_nand2_1
Xfirst_en1b first_en1_b sel0 sel1_b vdd vss sg13g2_nand2_1
Xfirst_en2b first_en2_b sel0_b sel1 vdd vss sg13g2_nand2_1
Xfirst_en3b first_en3_b sel0 sel1 vdd vss sg13g2_nand2_1
Xsecond_en0 second_en0 sel2 sel3 vdd vss sg13g2_nor2_1
Xsecond_en1 second_en1 sel2_b sel3 vdd vss sg13g2_nor2_1
Xsecond_en2 second_en2 sel2 sel3_b vdd vss sg13g2_nor2_1
Xsecond_en3 second_en3 sel2_b sel3_b vdd vss sg13g2_nor2_1

* estimate the enable wires, the first level's along the whole row
XCfirst_en0 first_en0 vss cparasitic c=6f
XCfirst_en0b first_en0_b vss cparasitic c=6f
XCfirst_en1 first_en1 vss cparasitic c=6f
XCfirst_en1b first_en1_b vss cparasitic c=6f
XCfirst_en2 first_en2 vss cparasitic c=6f
XCfirst_en2b first_en2_b vss cparasitic c=6f
XCfirst_en3 first_en3 vss cparasitic c=6f
XCfirst_en3b first_en3_b vss cparasitic c=6f
XCsecond_en0 second_en0 vss cparasitic c=2f
XCsecond_en1 second_en1 vss cparasitic c=2f
XCsecond_en2 second_en2 vss cparasitic c=2f
XCsecond_en3 second_en3 vss cparasitic c=2f

.ends dline
