* The same pair as an extracted netlist, its fingers interleaved
.subckt pair inp inn outp outn tail
X0 outn inp tail tail sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X1 tail inn outp tail sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X2 tail inp outn tail sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X3 outp inn tail tail sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
.ends pair
