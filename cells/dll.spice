* Delay-locked loop of the delay line
.include dline.spice

.subckt dll ck_rx rst vbn vbp vbn_dl vbp_dl vdd vss

* input cells, the detector's reference
* ck_rx passes two cells before the replica, so both detector inputs are outputs of cells
* driven by a starved edge, with the same edge rate and load, and the detector compares
* exactly the replica's delay.
Xcellin ck_rx repin vbn_dl vbp_dl vdd vss dline_cell
Xcell0 repin rep0 vbn_dl vbp_dl vdd vss dline_cell
Xtapin repin leafin vdd vss dline_tap

* replica line, fifteen cells of the delay line
Xcell1 rep0 rep1 vbn_dl vbp_dl vdd vss dline_cell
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
Xtap0 rep0 leaf0 vdd vss dline_tap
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

* buffer both detector inputs alike
* Each buffer drives one flip-flop's clock and nothing else. Any other load on one of them
* delays that input and appears one for one as a static phase error.
Xrefbuf ref rep0 vdd vss sg13g2_buf_1
Xrepbuf late rep15 vdd vss sg13g2_buf_1
Xckbuf ck_buf ck_rx vdd vss sg13g2_buf_1

* hold the loop in start-up for four cycles after rst or a lost edge
Xhold hold_b rst lost vdd vss sg13g2_nor2_1
Xstart1 start1 ck_start vdd hold_b vdd vss sg13g2_dfrbpq_1
Xstart2 start2 ck_start start1 hold_b vdd vss sg13g2_dfrbpq_1
Xstart3 start3 ck_start start2 hold_b vdd vss sg13g2_dfrbpq_1
Xstart4 run ck_start start3 hold_b vdd vss sg13g2_dfrbpq_1
Xrunb run_b run vdd vss sg13g2_inv_1

* stop the start register's clock once the loop runs
* run rises just after the edge that the register has already taken, so the gate cuts that
* high phase short and passes no extra edge. A reset clears run and opens the gate again.
Xckstart ck_start ck_buf run_b vdd vss sg13g2_and2_1

* start near the lock point
* For the first two cycles of the hold vbn_dl is pulled to vdd, which recharges the loop
* node after a clock gap has left it near vss. For the last two a diode that copies the
* cells' sources takes it down to about 0.8 V, where the cells are still nearly fully on
* (0.82 of a period at cold, 0.80 fully on), and the pump has less to slew than from vdd.
XMSsw vbn_dl start2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; about 1 mA into the 5.5 pF loop node
XMSdiode vbn_dl vbn_dl start_n vss sg13_lv_nmos w=12u l=0.5u ng=2 ; copy of the cells' NMOS source
XMSdiodesw start_n run_b vss vss sg13_lv_nmos w=4u l=0.13u ; on while held
XMSfeed start_p vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 ; 240 uA, twelve copies of the bias PMOS diode
XMSfeedsw vbn_dl run start_p vdd sg13_lv_pmos w=4u l=0.13u ; on while held

* phase-frequency detector
* The start register releases the detector just after a ck_rx edge, whose own reference
* edge follows within a cell delay and is missed, so the first edge that the detector
* sees is that launch leaving the replica, and it pairs each replica edge with the
* reference edge after it. One gate clears both flip-flops, which keeps their common
* on-time short, since any mismatch of the pump currents during it is a static error.
Xup up ref vdd clear_b vdd vss sg13g2_dfrbpq_1
Xdn dn late vdd clear_b vdd vss sg13g2_dfrbpq_1
Xclear clear_b up dn run_b vdd vss sg13g2_a21oi_1

* restart when the detector pumps through two clock edges
* Two ck_rx edges with no replica edge between them leave one side of the pump on across
* both, as when the clock stops and comes back, or the replica has lost an edge. The loop
* then returns to its start-up state, so it never settles at two periods. The watch runs
* on ck_rx itself, because the detector's inputs are starved while the loop node is low.
Xpumping pumping up dn vdd vss sg13g2_or2_1
Xlost1 lost1 ck_buf vdd pumping vdd vss sg13g2_dfrbpq_1
Xlost2 lost ck_buf lost1 pumping vdd vss sg13g2_dfrbpq_1

* charge pump on the loop node
* The up side mirrors the cells' PMOS source rather than a fixed current from the bias cell.
* The replica's delay per volt at the lock point is 40 ps/mV at fast and 13 ps/mV at cold,
* while the lock current is 30 and 64 uA, so a pump that follows the cell current keeps
* K = Kd x Icp / C within a narrower range over the corners than a fixed one. The start
* level and the restart bring the loop node back from a rail, where these have no current.
Xupb up_b up vdd vss sg13g2_inv_1
Xupbb up_d up_b vdd vss sg13g2_inv_1
Xdnb dn_b dn vdd vss sg13g2_inv_1

* copy of the loop node
* A PMOS copy of the cells' source feeds a diode that copies their NMOS source, so this
* node sits at vbn_dl with no amplifier. Both sides of the pump run all the time and are
* steered into it while off, so their drains never swing and share no charge with the
* loop node, and both currents are set by sources whose own source is at a rail. While
* both sides are off, or both on, the up side's current into this node matches the down
* side's out of it, so the diode needs only a small current of its own, and the node only
* moves during the part of a pulse that one side has alone, a phase error's worth.
XMCsrc copy vbp_dl vdd vdd sg13_lv_pmos w=6u l=0.25u ; half a cell current, one finger of the cells' source
XMCdiode copy copy vss vss sg13_lv_nmos w=6u l=0.5u ; one finger of the cells' NMOS source, so it sits at vbn_dl
XMCcap vss copy vss vss sg13_lv_nmos w=10u l=2u ; 20 um2 of gate, holds the node through a one-sided pulse

* up side
XMPmirror pump_p vbp_dl vdd vdd sg13_lv_pmos w=15u l=0.25u ng=2 ; 1.25 cell currents, K about 0.4 at fast
XMPsw vbn_dl up_b pump_p vdd sg13_lv_pmos w=6u l=0.13u ; 0.1 V at 0.3 mA, slow
XMPdump copy up_d pump_p vdd sg13_lv_pmos w=6u l=0.13u ; as XMPsw

* mirror the up side into the down side's gate
* Both detector outputs are high together for the detector's reset time (0.38 ns at tt,
* 0.6 ns at slow), so a difference of the two pump currents is a static phase error of that
* time times the difference. A down side on vbn_dl differed from the up side by -11 % to
* +31 % over the loop node's range, because the leg balances the cells' sources at other
* drain voltages than the pump's. The down side now copies one finger of the up side through
* half-width switches that are always on, and the two agree within 2 % near the lock points.
XMRp rp vbp_dl vdd vdd sg13_lv_pmos w=7.5u l=0.25u ; one finger of XMPmirror, the same finger width
XMRpsw ndn vss rp vdd sg13_lv_pmos w=3u l=0.13u ; half of XMPsw, always on
XMRnsw ndn vdd rn vss sg13_lv_nmos w=1.5u l=0.13u ; half of XMNsw, always on
XMRn rn ndn vss vss sg13_lv_nmos w=7.5u l=0.5u ; one finger of XMNmirror, gate before its switch

* down side
XMNmirror pump_n ndn vss vss sg13_lv_nmos w=15u l=0.5u ng=2 ; twice XMRn
XMNsw vbn_dl dn pump_n vss sg13_lv_nmos w=3u l=0.13u ; half the PMOS
XMNdump copy dn_b pump_n vss sg13_lv_nmos w=3u l=0.13u ; as XMNsw

* replica-bias leg, four starved stages sinking into four PMOS diodes
* vbp_dl carries the PMOS source gates of both lines, about 1.7 pF, and lags vbn_dl by its
* pole inside the loop. Four stages put the pole at 117 MHz at tt. Three (91 MHz at tt,
* 77 MHz at fast) let the replica overshoot its settled delay by 32 ps at fast.
Xsink1 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xsink2 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xsink3 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xsink4 vdd vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode1 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode2 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode3 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved
Xdiode4 vss vbp_dl vbn_dl vbp_dl vdd vss dline_starved

.ends dll
