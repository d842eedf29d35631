* NMOS pair with a line of no known element
.subckt pair inp inn outp outn tail
xm1 outn inp tail tail sg13_lv_nmos w=0.3u l=0.13u
%m2 outp inn tail tail sg13_lv_nmos w=0.3u l=0.13u
.ends
