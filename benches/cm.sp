* Output common mode after power-up
.include spice/biquad.spice
.include benches/fixture.spice
.param vstart=0 ramp=10u

* Inputs held at vcm through 1 kOhm a side
rinp vcm_src inp 1k
rinn vcm_src inn 1k
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad
.include benches/headroom.spice

* The start-up row bounds the reference at 10 us after vdd reaches 90% (9 us),
* so the loop has settled by 20 us. Steps of up to 500 ns only carry the
* settled level, and the start-up edges set their own steps.
.tran 20n 25u 0 500n
.meas tran cm avg par('(v(outp)+v(outn))/2') from=20u to=25u
.meas tran error_mv param='abs(cm-vcm)*1000'
.end
