* NMOS pair of two-finger devices, as the schematic netlister writes it
.subckt pair inp inn outp outn tail
XM1 outn inp tail tail sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1
XM2 outp inn tail tail sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1
.ends
