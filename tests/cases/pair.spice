* NMOS differential pair
* Narrow, short and hard-driven devices bring the current-factor term close to the threshold term
.subckt pair inp inn outp outn tail
xm1 outn inp tail tail sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm2 outp inn tail tail sg13_lv_nmos w=0.3u
+ l=0.13u ng=1 m=1
.ends
