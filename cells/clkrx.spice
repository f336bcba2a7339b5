* Clock receiver

.subckt clkrx ckp ckn vbp ck_rx vdd vss

* tail, 6x the vbp diode
XMtail tail vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=4 ; 120 uA at 2.5 uA/um, gm/ID 10, vdsat 0.18 V (0.15 V cold)

* input pair
XMinp d1 ckp tail vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; 7.5 uA/um balanced, gm/ID 11, |vgs| 0.55 V
XMinn d2 ckn tail vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; 7.5 uA/um balanced, gm/ID 11, |vgs| 0.55 V

* diode loads
* The loads run at 60 uA/um to keep d1 and d2 small and fast. Their 0.75 V (0.83 V cold)
* still leaves the tail in saturation at the cold corner.
XMload1 d1 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 60 uA/um at full tail, gm/ID 6.5, vgs 0.75 V
XMload2 d2 d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 60 uA/um at full tail, gm/ID 6.5, vgs 0.75 V

* output stage a, in phase with ckp
XMdowna ampa d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 1:1 mirror, 120 uA pull-down
XMturna pga d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 1:1 mirror, 120 uA into the PMOS diode, about 20 ps faster than 1:2
XMpdioa pga pga vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 30 uA/um, gm/ID 6.6, |vgs| 0.7 V
XMupa ampa pga vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 1:1 mirror, 120 uA pull-up

* output stage b, the mirror image of a
XMdownb ampb d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as XMdowna
XMturnb pgb d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as XMturna
XMpdiob pgb pgb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XMpdioa
XMupb ampb pgb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as XMupa

* first inverters
XMa1n na ampa vss vss sg13_lv_nmos w=2u l=0.13u ; low threshold meets the slow rising ampa early, ck_rx rises 20 ps before it falls as the line expects
XMa1p na ampa vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; 0.8 of the NMOS
XMb1n nb ampb vss vss sg13_lv_nmos w=2u l=0.13u ; as XMa1n
XMb1p nb ampb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; as XMa1p

* align the complementary edges
* Each stage has one fast edge straight from a diode and one slow edge through the PMOS
* mirror. The weak cross-coupled pair averages na and nb, so both ck_rx edges see one
* fast and one slow path and the duty cycle holds over corners.
XMxan nb na vss vss sg13_lv_nmos w=0.35u l=0.13u ; a third of the first inverter, 6 ps faster than a half
XMxap nb na vdd vdd sg13_lv_pmos w=0.7u l=0.13u ; twice the NMOS
XMxbn na nb vss vss sg13_lv_nmos w=0.35u l=0.13u ; as XMxan
XMxbp na nb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ; as XMxap

* output driver and its dummy
XMon ck_rx na vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives about 15 fF of delay line input and wire
XMop ck_rx na vdd vdd sg13_lv_pmos w=3u l=0.13u ; twice the NMOS
XMdn dummy nb vss vss sg13_lv_nmos w=1.5u l=0.13u ; loads nb as XMon loads na
XMdp dummy nb vdd vdd sg13_lv_pmos w=3u l=0.13u ; loads nb as XMop loads na

* wire loads
XCd1 d1 vss cparasitic c=1f
XCd2 d2 vss cparasitic c=1f
XCpga pga vss cparasitic c=1f
XCpgb pgb vss cparasitic c=1f
XCampa ampa vss cparasitic c=1f
XCampb ampb vss cparasitic c=1f
XCna na vss cparasitic c=1f
XCnb nb vss cparasitic c=1f

.ends clkrx
