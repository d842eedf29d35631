* NMOS pair with a device missing its bulk node
.subckt pair inp inn outp outn tail
xm1 outn inp tail tail sg13_lv_nmos w=0.3u l=0.13u
xm2 outp inn tail sg13_lv_nmos w=0.3u l=0.13u
.ends
