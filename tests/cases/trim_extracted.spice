* Integrator with three wiring capacitors, beside a cell with its own
.subckt trim_bank outp outn vss
C0 outp vss 10f
Cw_outn outn vss 10f
.ends
.subckt integrator outp outn vdd vss
X0 outp outn vdd vss sg13_lv_nmos w=1u l=1u
C0 outp vss 1.2f
C1 outn vss 1.3f
c2 outp outn 0.4f
R0 outp outn 1k
.ends
