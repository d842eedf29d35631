* Stand-in filter

* Outputs held at vss while pd is high, then rising to vcm with a 0.5 us
* time constant, so that they come within 10 mV of vcm 0.5 us * ln(70)
* after pd falls, 2.1242 us
.subckt biquad inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd vss
bdrive drive vss v={v(pd, vss) < 0.5 * v(vdd, vss) ? v(vcm, vss) : 0}
rp drive outp 1k
cp outp vss 0.5n
rn drive outn 1k
cn outn vss 0.5n
.ends
