* Integrator defined twice, as when the schematic level follows the extracted one
.subckt integrator outp outn vss
C0 outp vss 1f
.ends
.subckt integrator outp outn vss
xtrim outp outn vss trim_bank
.ends
