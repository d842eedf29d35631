* Stand-in cells

* Bias whose lines sit at fixed fractions of the supply
.subckt bias vbn vbp pdb pd vdd vss
rn vdd vbn 3k
rn2 vbn vss 1k
rp vdd vbp 1k
rp2 vbp vss 3k
rpdb pdb vss 1meg
.ends
