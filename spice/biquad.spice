* Biquad lowpass

* Filter with its common-mode loops open at cmc1 and cmc2
.subckt biquad_open inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd vss
+ cmc1_out cmc1_in cmc2_out cmc2_in
xbias vbn vbp pdb pd vdd vss bias

* Integrator 1 sums the input and the crossed output into V1
xint1 inp inn outn outp v1p v1n vcm vbn vbp cmc1_out cmc1_in t0 t1 t2 t3 t4 vdd vss integrator

* Integrator 2 takes V1, damped by its own crossed output
xint2 v1p v1n outn outp outp outn vcm vbn vbp cmc2_out cmc2_in t0 t1 t2 t3 t4 vdd vss integrator

* Second bank and fixed Q capacitor make C1 twice C2
xtrim1 v1p v1n t0 t1 t2 t3 t4 vdd vss trim_bank
xcq1p v1p vss cap_cmim w=25.5u l=25.5u   ; 0.98 pF, where Q at codes 0 and 31 agree within 1% at tt, slow and fast (both banks extracted); the nodes' conductance holds Q near 0.69
xcq1n v1n vss cap_cmim w=25.5u l=25.5u

* Power-down: V1 and V2 held at vss, and each cmfb's diodes and controlled
* loads turned off at the point where cmc_out meets cmc_in, so that no node
* floats and the drawn integrator stays as drawn. Minimum switches: each adds
* about 1 fF by estimate to a node of about 2 pF.
xpd1p v1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpd1n v1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpd2p outp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpd2n outn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpdc1 cmc1_out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xpdc2 cmc2_out pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

* Filter as the chip sees it
.subckt biquad inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd vss
xcore inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd vss cmc1 cmc1 cmc2 cmc2 biquad_open
.ends
