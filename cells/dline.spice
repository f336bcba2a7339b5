* Current-starved delay line

* Starved inverter
.subckt dline_starved in out vbn vbp vdd vss
XMSP sp vbp vdd vdd sg13_lv_pmos w=22u l=0.5u ng=2
XMP out in sp vdd sg13_lv_pmos w=1.4u l=0.13u
XMN out in sn vss sg13_lv_nmos w=0.7u l=0.13u
XMSN sn vbn vss vss sg13_lv_nmos w=11u l=0.5u ng=2
Xwire out vss cparasitic c=0.5f
.ends

* Delay cell
.subckt dline_cell in out vbn vbp vdd vss
Xfirst in mid vbn vbp vdd vss dline_starved
Xsecond mid out vbn vbp vdd vss dline_starved
.ends

* Tap buffer
.subckt dline_tap in out vdd vss
XMN1 mid in vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP1 mid in vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMN2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP2 out mid vdd vdd sg13_lv_pmos w=1u l=0.13u
Xwire out vss cparasitic c=0.5f
.ends

* Transmission-gate 2:1 mux, in1 when sel is high
.subckt dline_mux in0 in1 sel sel_b out vdd vss
XMN0 in0 sel_b out vss sg13_lv_nmos w=0.5u l=0.13u
XMP0 in0 sel out vdd sg13_lv_pmos w=1u l=0.13u
XMN1 in1 sel out vss sg13_lv_nmos w=0.5u l=0.13u
XMP1 in1 sel_b out vdd sg13_lv_pmos w=1u l=0.13u
Xwire out vss cparasitic c=1f
.ends

.subckt dline ck_rx dcode0 dcode1 dcode2 dcode3 vbn vbp ck_dl vdd vss

* Delay cells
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

* Load the last tap as the next cell would
Xload tap15 load_mid vbn vbp vdd vss dline_starved
XMLN load_out load_mid vss vss sg13_lv_nmos w=0.7u l=0.13u
XMLP load_out load_mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u

* Tap buffers, tap k on leaf Gray(k)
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

* Tap tree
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

* Repeaters between the two halves of the tree
XMR0N1 rep0_b node2_0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR0P1 rep0_b node2_0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR0N2 rep0 rep0_b vss vss sg13_lv_nmos w=1u l=0.13u
XMR0P2 rep0 rep0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMR1N1 rep1_b node2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR1P1 rep1_b node2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR1N2 rep1 rep1_b vss vss sg13_lv_nmos w=1u l=0.13u
XMR1P2 rep1 rep1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMR2N1 rep2_b node2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR2P1 rep2_b node2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR2N2 rep2 rep2_b vss vss sg13_lv_nmos w=1u l=0.13u
XMR2P2 rep2 rep2_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMR3N1 rep3_b node2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR3P1 rep3_b node2_3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR3N2 rep3 rep3_b vss vss sg13_lv_nmos w=1u l=0.13u
XMR3P2 rep3 rep3_b vdd vdd sg13_lv_pmos w=2u l=0.13u

Xmux3_0 rep0 rep1 sel2 sel2_b node3_0 vdd vss dline_mux
Xmux3_1 rep2 rep3 sel2 sel2_b node3_1 vdd vss dline_mux
Xmux4 node3_0 node3_1 sel3 sel3_b root vdd vss dline_mux

* Output buffer
XMON1 out_b root vss vss sg13_lv_nmos w=0.7u l=0.13u
XMOP1 out_b root vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XMON2 ck_dl out_b vss vss sg13_lv_nmos w=2u l=0.13u
XMOP2 ck_dl out_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* Binary to Gray
Xgray0 gray0 dcode0 dcode1 vdd vss sg13g2_xor2_1
Xgray1 gray1 dcode1 dcode2 vdd vss sg13g2_xor2_1
Xgray2 gray2 dcode2 dcode3 vdd vss sg13g2_xor2_1
Xgray3 gray3 dcode3 vdd vss sg13g2_buf_1

* Register clock
Xckbuf ck_sel out_b vdd vss sg13g2_buf_1

* Select register
Xreg0 reg0 reg0_b ck_sel gray0 vdd vdd vss sg13g2_dfrbp_1
Xreg1 reg1 reg1_b ck_sel gray1 vdd vdd vss sg13g2_dfrbp_1
Xreg2 reg2 reg2_b ck_sel gray2 vdd vdd vss sg13g2_dfrbp_1
Xreg3 reg3 reg3_b ck_sel gray3 vdd vdd vss sg13g2_dfrbp_1

* Select drivers
Xsel0 sel0 reg0_b vdd vss sg13g2_inv_2
Xsel0b sel0_b reg0 vdd vss sg13g2_inv_2
Xsel1 sel1 reg1_b vdd vss sg13g2_inv_2
Xsel1b sel1_b reg1 vdd vss sg13g2_inv_2
Xsel2 sel2 reg2_b vdd vss sg13g2_inv_2
Xsel2b sel2_b reg2 vdd vss sg13g2_inv_2
Xsel3 sel3 reg3_b vdd vss sg13g2_inv_2
Xsel3b sel3_b reg3 vdd vss sg13g2_inv_2
Xwire_sel0 sel0 vss cparasitic c=8f
Xwire_sel0b sel0_b vss cparasitic c=8f
Xwire_sel1 sel1 vss cparasitic c=4f
Xwire_sel1b sel1_b vss cparasitic c=4f
Xwire_sel2 sel2 vss cparasitic c=2f
Xwire_sel2b sel2_b vss cparasitic c=2f
Xwire_sel3 sel3 vss cparasitic c=1f
Xwire_sel3b sel3_b vss cparasitic c=1f

.ends dline
