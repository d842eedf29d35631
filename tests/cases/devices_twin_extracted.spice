* Extracted twin chains, their midpoints unnamed
.subckt twin a b vss
X0 a net_3_2_1_5 vss rppd l=0.5u w=0.5u
X1 net_3_2_1_5 b vss rppd l=0.5u w=0.5u
X2 a net_3_2_4_5 vss rppd l=0.5u w=0.5u
X3 net_3_2_4_5 b vss rppd l=0.5u w=0.5u
.ends twin
