* Stand-in netlist without vrefgen, so that the deck cannot run
.subckt other a b
R1 a b 1k
.ends other
