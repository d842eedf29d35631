* Stage for the device matcher, as the schematic netlister writes it
.subckt load out vdd
XMP out vbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
XMB vbias vbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
.subckt chain a b vss
XR1 a n1 vss rppd w=0.5u l=0.5u m=1 b=0
XR2 n1 n2 vss rppd w=0.5u l=0.5u m=1 b=0
XR3 n2 n3 vss rppd w=0.5u l=0.5u m=1 b=0
XR4 n3 b vss rppd w=0.5u l=0.5u m=1 b=0
.ends
.subckt decap top vss
XC1 top vss cap_cmim w=5.14e-6 l=5.14e-6 m=1
.ends
.subckt stage inp inn outp outn tail vdd vss
XM1 outn inp sp vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 outp inn sn vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XT1 sp tail vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XT2 sn tail vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
xrs sp sn vss chain
xla outn vdd load
xlb outp vdd load
xda vdd vss decap
xdb vdd vss decap
XC1 outp vss cap_cmim w=5.14e-6 l=5.14e-6 m=1
XC2 outp vss cap_cmim w=5.14e-6 l=5.14e-6 m=1
.ends
