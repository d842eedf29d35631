* Extracted integrator with two wiring capacitors
.subckt integrator ina_p ina_n inb_p inb_n outp outn vcm vbn vbp cmc_out cmc_in
+ t0 t1 t2 t3 t4 vdd vss
X0 outp vbp vdd vdd sg13_lv_pmos w=9.6u l=4u
X1 outp xtrim_bp0p cap_cmim l=5.14u w=5.14u
C0 outp vss 2.1f
C1 outn vss 2.0f
.ends integrator

.subckt bias vbn vbp vdd vss
C2 vbn vss 1f
.ends bias
