* Current-starved delay line

* starved inverter
.subckt dline_starved in out vbn vbp vdd vss
XMSP sp vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=2 ; 60 uA, 3x the vbp diode at 2.5 uA/um, gm/ID 10.4, vdsat 0.18 V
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
.subckt dline_tap in out vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.2u l=0.13u ; small load on the tap, 1 fF
XMP1 mid in vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; twice the NMOS
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives one leaf, about 3 fF
XMP2 out mid vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XCout out vss cparasitic c=0.5f
.ends dline_tap

* 2:1 transmission-gate mux, in1 when sel is high
.subckt dline_mux in0 in1 sel sel_b out vdd vss
XMN0 in0 sel_b out vss sg13_lv_nmos w=0.5u l=0.13u ; wider gates add as much diffusion as they save resistance
XMP0 in0 sel out vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XMN1 in1 sel out vss sg13_lv_nmos w=0.5u l=0.13u ; as XMN0
XMP1 in1 sel_b out vdd sg13_lv_pmos w=1u l=0.13u ; as XMP0
XCout out vss cparasitic c=1f
.ends dline_mux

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

* select in the lower half of the tree
Xmux1_0 leaf0 leaf1 sel0 sel0_b node1_0 vdd vss dline_mux
Xmux1_1 leaf2 leaf3 sel0 sel0_b node1_1 vdd vss dline_mux
Xmux1_2 leaf4 leaf5 sel0 sel0_b node1_2 vdd vss dline_mux
Xmux1_3 leaf6 leaf7 sel0 sel0_b node1_3 vdd vss dline_mux
Xmux1_4 leaf8 leaf9 sel0 sel0_b node1_4 vdd vss dline_mux
Xmux1_5 leaf10 leaf11 sel0 sel0_b node1_5 vdd vss dline_mux
Xmux1_6 leaf12 leaf13 sel0 sel0_b node1_6 vdd vss dline_mux
Xmux1_7 leaf14 leaf15 sel0 sel0_b node1_7 vdd vss dline_mux
Xmux2_0 node1_0 node1_1 sel1 sel1_b node2_0 vdd vss dline_mux
Xmux2_1 node1_2 node1_3 sel1 sel1_b node2_1 vdd vss dline_mux
Xmux2_2 node1_4 node1_5 sel1 sel1_b node2_2 vdd vss dline_mux
Xmux2_3 node1_6 node1_7 sel1 sel1_b node2_3 vdd vss dline_mux

* repeat between the halves
XMR0N1 rep0_b node2_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; light load on the tree node
XMR0P1 rep0_b node2_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XMR0N2 rep0 rep0_b vss vss sg13_lv_nmos w=1u l=0.13u ; fan-out 2
XMR0P2 rep0 rep0_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
XMR1N1 rep1_b node2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XMR0N1
XMR1P1 rep1_b node2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMR0P1
XMR1N2 rep1 rep1_b vss vss sg13_lv_nmos w=1u l=0.13u ; as XMR0N2
XMR1P2 rep1 rep1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; as XMR0P2
XMR2N1 rep2_b node2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XMR0N1
XMR2P1 rep2_b node2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMR0P1
XMR2N2 rep2 rep2_b vss vss sg13_lv_nmos w=1u l=0.13u ; as XMR0N2
XMR2P2 rep2 rep2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; as XMR0P2
XMR3N1 rep3_b node2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XMR0N1
XMR3P1 rep3_b node2_3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XMR0P1
XMR3N2 rep3 rep3_b vss vss sg13_lv_nmos w=1u l=0.13u ; as XMR0N2
XMR3P2 rep3 rep3_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; as XMR0P2

* select in the upper half
Xmux3_0 rep0 rep1 sel2 sel2_b node3_0 vdd vss dline_mux
Xmux3_1 rep2 rep3 sel2 sel2_b node3_1 vdd vss dline_mux
Xmux4 node3_0 node3_1 sel3 sel3_b root vdd vss dline_mux

* drive ck_dl
XMON1 out_b root vss vss sg13_lv_nmos w=0.7u l=0.13u ; light load on the root
XMOP1 out_b root vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; twice the NMOS
XMON2 ck_dl out_b vss vss sg13_lv_nmos w=2u l=0.13u ; drives the sampler and 12 fF of wire, about 20 fF
XMOP2 ck_dl out_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS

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

* load the select register as the selected tap falls at the root
* The leaves fall 0.25 ns (tt) to 0.45 ns (slow) before the root, so clocking from the
* root instead of ck_dl lands the select change near the middle of the low phase of the
* taps. A one-code step then moves one select bit while the old and new taps are low.
Xselinv ck_sel root vdd vss sg13g2_inv_1
Xreg0 reg0 ck_sel cap0 vdd vdd vss sg13g2_dfrbpq_1
Xreg1 reg1 ck_sel cap1 vdd vdd vss sg13g2_dfrbpq_1
Xreg2 reg2 ck_sel cap2 vdd vdd vss sg13g2_dfrbpq_1
Xreg3 reg3 ck_sel cap3 vdd vdd vss sg13g2_dfrbpq_1

* drive the select lines
Xsel0b sel0_b reg0 vdd vss sg13g2_inv_2
Xsel0 sel0 sel0_b vdd vss sg13g2_inv_2
Xsel1b sel1_b reg1 vdd vss sg13g2_inv_2
Xsel1 sel1 sel1_b vdd vss sg13g2_inv_2
Xsel2b sel2_b reg2 vdd vss sg13g2_inv_2
Xsel2 sel2 sel2_b vdd vss sg13g2_inv_2
Xsel3b sel3_b reg3 vdd vss sg13g2_inv_2
Xsel3 sel3 sel3_b vdd vss sg13g2_inv_2

* estimate the select wires by their mux count
XCsel0 sel0 vss cparasitic c=8f
XCsel0b sel0_b vss cparasitic c=8f
XCsel1 sel1 vss cparasitic c=4f
XCsel1b sel1_b vss cparasitic c=4f
XCsel2 sel2 vss cparasitic c=2f
XCsel2b sel2_b vss cparasitic c=2f
XCsel3 sel3 vss cparasitic c=1f
XCsel3b sel3_b vss cparasitic c=1f

.ends dline
