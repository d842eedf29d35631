* Lone NMOS with a resistor load
vsup vdd 0 1.2
vref ref 0 0.7
vmm_drive gate 0 dc 1.2 ac 1
rload vdd drain 500
xm1 drain gate 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
