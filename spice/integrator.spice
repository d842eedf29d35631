* Integrator

.subckt integrator ina_p ina_n inb_p inb_n outp outn vcm vbn vbp cmc_out cmc_in
+ t0 t1 t2 t3 t4 vdd vss

* Two transconductors into one node, the input one 3% stronger
xgma ina_p ina_n outp outn cmc_in vbn vbp vdd vss transconductor_in
xgmb inb_p inb_n outp outn cmc_in vbn vbp vdd vss transconductor

* Common-mode loop, closed one level up
xcmfb outp outn vcm cmc_out vbn vdd vss cmfb

* Trim bank on the node
xtrim outp outn t0 t1 t2 t3 t4 vdd vss trim_bank
.ends
