* Two chains between the same nets, which no extracted segment can tell apart
.subckt half a b vss
XR1 a m vss rppd w=0.5u l=0.5u m=1 b=0
XR2 m b vss rppd w=0.5u l=0.5u m=1 b=0
.ends
.subckt twin a b vss
xra a b vss half
xrb a b vss half
.ends
