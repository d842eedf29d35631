* Differential output offset from the operating point
.include spice/biquad.spice
.include benches/fixture.spice

* Inputs held at vcm through 1 kOhm a side
rinp vcm_src inp 1k
rinn vcm_src inn 1k
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad
.include benches/headroom.spice

* Read the operating point that the headroom include ran
.control
let offset_mv = 1000*(v(outp) - v(outn))
print offset_mv
.endc
.end
