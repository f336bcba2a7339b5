* ULURX receiver macro
.include bias.spice
.include clkrx.spice
.include dline.spice
.include dll.spice
.include vrefgen.spice
.include sampler.spice

.subckt ulurx din ckp ckn ibias rst dcode0 dcode1 dcode2 dcode3 vcode0 vcode1 vcode2 vcode3 vcode4 q1 q2 ckout vdd vss

XBIAS ibias vbn vbp vdd vss bias
XCLKRX ckp ckn vbp ck_rx vdd vss clkrx
XDLL ck_rx rst vbn vbp vbn_dl vbp_dl vdd vss dll
XDLINE ck_rx dcode0 dcode1 dcode2 dcode3 vbn_dl vbp_dl ck_dl vdd vss dline
XVREF vcode0 vcode1 vcode2 vcode3 vcode4 vref vdd vss vrefgen
XSAMPLER din vref ck_dl q1 q2 ckout vdd vss sampler

* Estimated wiring between blocks
* ck_rx branches to the first cells of dline and of the loop's replica, which sit side by
* side, so it carries the 8 fF run to dline and a second run of about the same length.
XW_CKRX ck_rx vss cparasitic c=16f
XW_CKDL ck_dl vss cparasitic c=12f
XW_VBN vbn vss cparasitic c=10f
XW_VBP vbp vss cparasitic c=10f
XW_VBNDL vbn_dl vss cparasitic c=10f ; loop to the sources of dline, beside it like vbn
XW_VBPDL vbp_dl vss cparasitic c=10f ; replica-bias leg to dline, the same run
XW_DIN din vss cparasitic c=15f
.ends ulurx
