* Integrator as a schematic level, without wiring capacitors
.subckt integrator outp outn vdd vss
xgma outp outn vdd vss transconductor
xtrim outp outn vss trim_bank
.ends
