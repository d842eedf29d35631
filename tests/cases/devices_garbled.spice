* Extracted stage with an unbalanced brace on one card
.subckt stage inp inn outp outn tail vdd vss
X0 outn inp sp vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X1 sn inn outp vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X2 sp inp outn vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X3 outp inn sn vss sg13_lv_nmos ad={0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X4 sp tail vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X5 vss tail sn vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X6 net_n2_5_10_3 net_4_1_10_3 vss rppd l=0.5u w=0.5u
X7 sn net_n2_5_10_3 vss rppd l=0.5u w=0.5u
X8 net_1_7_10_3 sp vss rppd l=0.5u w=0.5u
X9 net_1_7_10_3 net_4_1_10_3 vss rppd l=0.5u w=0.5u
X10 outn xla_vbias vdd vdd sg13_lv_pmos ad=0.8p pd=5u as=0.8p ps=5u w=2u l=1u pre_layout=0
X11 xlb_vbias xlb_vbias vdd vdd sg13_lv_pmos ad=0.8p pd=5u as=0.8p ps=5u w=1u l=1u pre_layout=0
X12 vdd xla_vbias outn vdd sg13_lv_pmos ad=0.8p pd=5u as=0.8p ps=5u w=2u l=1u pre_layout=0
X13 outp xlb_vbias vdd vdd sg13_lv_pmos ad=0.8p pd=5u as=0.8p ps=5u w=2u l=1u pre_layout=0
X14 xla_vbias xla_vbias vdd vdd sg13_lv_pmos ad=0.8p pd=5u as=0.8p ps=5u w=1u l=1u pre_layout=0
X15 vdd xlb_vbias outp vdd sg13_lv_pmos ad=0.8p pd=5u as=0.8p ps=5u w=2u l=1u pre_layout=0
X16 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X17 vdd vss cap_cmim l=5.14u w=5.14u
X18 vdd vss cap_cmim l=5.14u w=5.14u
X19 outp vss cap_cmim l=5.14u w=5.14u
X20 outp vss cap_cmim l=5.14u w=5.14u
X21 vss vss cap_cmim l=5.14u w=5.14u
C0 outp vss 1.2f
C1 net_1_7_10_3 vss 0.3f
Rfloat0 net_9_9_10_3 0 1e15
.ends stage
