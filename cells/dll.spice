* Delay-locked loop of the delay line
.include dline.spice

.subckt dll ck_rx rst vbn vbp vbn_dl vbp_dl vdd vss

* replica line, fifteen cells of the delay line
Xcell1 ck_rx rep1 vbn_dl vbp_dl vdd vss dline_cell
Xcell2 rep1 rep2 vbn_dl vbp_dl vdd vss dline_cell
Xcell3 rep2 rep3 vbn_dl vbp_dl vdd vss dline_cell
Xcell4 rep3 rep4 vbn_dl vbp_dl vdd vss dline_cell
Xcell5 rep4 rep5 vbn_dl vbp_dl vdd vss dline_cell
Xcell6 rep5 rep6 vbn_dl vbp_dl vdd vss dline_cell
Xcell7 rep6 rep7 vbn_dl vbp_dl vdd vss dline_cell
Xcell8 rep7 rep8 vbn_dl vbp_dl vdd vss dline_cell
Xcell9 rep8 rep9 vbn_dl vbp_dl vdd vss dline_cell
Xcell10 rep9 rep10 vbn_dl vbp_dl vdd vss dline_cell
Xcell11 rep10 rep11 vbn_dl vbp_dl vdd vss dline_cell
Xcell12 rep11 rep12 vbn_dl vbp_dl vdd vss dline_cell
Xcell13 rep12 rep13 vbn_dl vbp_dl vdd vss dline_cell
Xcell14 rep13 rep14 vbn_dl vbp_dl vdd vss dline_cell
Xcell15 rep14 rep15 vbn_dl vbp_dl vdd vss dline_cell

* load every output with a tap buffer
Xtap1 rep1 leaf1 vdd vss dline_tap
Xtap2 rep2 leaf2 vdd vss dline_tap
Xtap3 rep3 leaf3 vdd vss dline_tap
Xtap4 rep4 leaf4 vdd vss dline_tap
Xtap5 rep5 leaf5 vdd vss dline_tap
Xtap6 rep6 leaf6 vdd vss dline_tap
Xtap7 rep7 leaf7 vdd vss dline_tap
Xtap8 rep8 leaf8 vdd vss dline_tap
Xtap9 rep9 leaf9 vdd vss dline_tap
Xtap10 rep10 leaf10 vdd vss dline_tap
Xtap11 rep11 leaf11 vdd vss dline_tap
Xtap12 rep12 leaf12 vdd vss dline_tap
Xtap13 rep13 leaf13 vdd vss dline_tap
Xtap14 rep14 leaf14 vdd vss dline_tap
Xtap15 rep15 leaf15 vdd vss dline_tap

* load the last output as the line's last tap
Xend rep15 end_mid vbn_dl vbp_dl vdd vss dline_starved
XMEN end_out end_mid vss vss sg13_lv_nmos w=0.7u l=0.13u ; as the line's end load
XMEP end_out end_mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; as the line's end load

* hold the loop in start-up for three clock cycles after rst or a lost edge
Xckbuf ck_buf ck_rx vdd vss sg13g2_buf_1
Xhold hold_b rst lost_ref lost_rep vdd vss sg13g2_nor3_1
Xstart1 start1 ck_buf vdd hold_b vdd vss sg13g2_dfrbpq_1
Xstart2 start2 ck_buf start1 hold_b vdd vss sg13g2_dfrbpq_1
Xstart3 run ck_buf start2 hold_b vdd vss sg13g2_dfrbpq_1
Xrunb run_b run vdd vss sg13g2_inv_1

* arm the reference side once an edge has left the replica
* The first ck_rx edge after the release launched an edge that is still in the replica,
* so the detector waits for a replica edge and pairs it with the ck_rx edge after it.
Xrepbuf rep_buf rep15 vdd vss sg13g2_buf_1
Xarm armed rep_buf vdd run vdd vss sg13g2_dfrbpq_1

* phase-frequency detector
Xboth both_b up dn vdd vss sg13g2_nand2_1
Xupclr up_clear_b armed both_b vdd vss sg13g2_and2_1
Xdnclr dn_clear_b run both_b vdd vss sg13g2_and2_1
Xup up ck_rx vdd up_clear_b vdd vss sg13g2_dfrbpq_1
Xdn dn rep15 vdd dn_clear_b vdd vss sg13g2_dfrbpq_1

* catch two edges on one input without one on the other
* A lost edge restarts the loop from its start level, so that a clock that stops and
* comes back never leaves it locked to two periods.
Xlostref lost_ref ck_rx up run vdd vss sg13g2_dfrbpq_1
Xlostrep lost_rep rep_buf dn run vdd vss sg13g2_dfrbpq_1

* charge pump on the loop node
Xupb up_b up vdd vss sg13g2_inv_1
XMPsrc pump_p vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ; 40 uA, two copies of the bias PMOS diode
XMPsw vbn_dl up_b pump_p vdd sg13_lv_pmos w=2u l=0.13u ; switch, 0.1 V at 40 uA
XMNsw vbn_dl dn pump_n vss sg13_lv_nmos w=1u l=0.13u ; switch, half the PMOS
XMNsrc pump_n vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 40 uA, two copies of the bias NMOS diode

* start level while held
* While run is low a starved stage, diode-connected through its own NMOS switch, takes
* the start current, so vbn_dl sits where one source carries it.
XMSfeed start_p vbp vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 ; 140 uA, seven copies of the bias PMOS diode
XMSsw vbn_dl run start_p vdd sg13_lv_pmos w=4u l=0.13u ; switch, on while held
Xstartdiode run_b vbn_dl vbn_dl vdd vdd vss dline_starved

* replica-bias leg, four starved stages sinking into four PMOS diodes
Xsink1 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xsink2 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xsink3 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xsink4 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode1 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode2 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode3 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode4 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved

.ends dll
