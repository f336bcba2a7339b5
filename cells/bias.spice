* Bias mirror gates

.subckt bias ibias vbn vbp vdd vss

* join the pin to the diode
* The pin and vbn are one net, so a short rppd (about 0.4 kohm, 8 mV at 20 uA) joins them.
XRpin ibias vbn vss rppd w=0.5u l=0.5u ; one square, the drop stays outside the mirror

* input diode
XMdiode vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ; 5 uA/um, gm/ID 12.5, vgs 0.39 V

* PMOS diode and its feed
XMleg vbp vbn vss vss sg13_lv_nmos w=4u l=0.5u ; 1:1 copy of the input diode, 20 uA
XMpdiode vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ; 2.5 uA/um, gm/ID 10.4, |vgs| 0.53 V

.ends bias
