* Extracted stage in a wrapper beside a schematic device, for the ranking names
.subckt core inp inn outp outn vdd vss
xs1 inp inn outp outn tail vdd vss stage
XMR tail tail vss vss sg13_lv_nmos w=1u l=1u ng=4 m=1
.ends
.subckt filter inp inn outp outn vdd vss
xcore inp inn outp outn vdd vss core
.ends
xdut in in out1 out2 vdd 0 filter
