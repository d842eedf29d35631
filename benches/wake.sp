* Wake from power-down with a tone at the corner
.include spice/biquad.spice
.include benches/fixture.spice

* Tone of 100 mVpp differential at 10 MHz, through 1 kOhm a side
vinp srcp vcm_src dc 0 sin(0 25m 10meg)
vinn srcn vcm_src dc 0 sin(0 -25m 10meg)
rinp srcp inp 1k
rinn srcn inn 1k

* pd high from 0.8 to 2.8 us
* The fixture holds its own pd low, so the filter takes pdx. The tone settles
* within 0.3 us of the start, which leaves five periods before pd as the
* reference, and the hold is twice the 1 us that the pd_lines row allows.
vpdx pdx 0 pwl(0 0 0.8u 0 0.801u {vdd} 2.8u {vdd} 2.801u 0)
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pdx vdd 0 biquad

* Start the operating point at gmin stepping, because the direct Newton
* attempt fails on this filter and costs about 1.8 s.
.option noopiter

.control
set noaskquit
save v(pdx) v(outp) v(outn)

* The run ends 11.5 us after release, so a wake of up to 10.5 us reads as
* itself and a longer one as 1000. The 2 ns step holds the tone to 50 points
* a period before and after pd alike. Gear damps the tone with the step (5 ns
* read it 3.4% lower than 2 ns), so only the ratio of the two is used.
tran 1n 14.3u 0 2n

* Name the waveforms for the measure
let wake_outp = v(outp)
let wake_outn = v(outn)
let wake_pd = v(pdx)
let wake_hz = 10e6
.endc
.include benches/wake_measure.spice
.end
