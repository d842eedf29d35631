* Supply current and bias lines in power-down
.include spice/biquad.spice
.include benches/fixture.spice

* Inputs held at vcm through 1 kOhm a side
rinp vcm_src inp 1k
rinn vcm_src inn 1k

* pd rises at 0.2 us on the running filter
* The fixture holds its own pd low, so the filter takes pdx.
vpdx pdx 0 pwl(0 0 0.2u 0 0.201u {vdd})
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pdx vdd 0 biquad

* Start the operating point at gmin stepping, because the direct Newton
* attempt fails on this filter and costs about 1.8 s.
.option noopiter

.control
set noaskquit
save v(pdx) v(vdd) i(vsup) v(outp) v(outn) v(xdut.xcore.v1p) v(xdut.xcore.v1n) v(xdut.xcore.vbn) v(xdut.xcore.vbp)

* The lines are down within 0.2 us at every corner, and at tt the current
* then falls by 2% over 20 us, so it is averaged from 1 to 3 us after pd rises.
tran 10n 3.2u 0 100n

* Name the waveforms for the measure
let pd_signal = v(pdx)
let pd_supply = v(vdd)
let pd_drawn = -i(vsup)
let pd_vbn = v(xdut.xcore.vbn)
let pd_vbp = v(xdut.xcore.vbp)
let pd_outp = v(outp)
let pd_outn = v(outn)
let pd_v1p = v(xdut.xcore.v1p)
let pd_v1n = v(xdut.xcore.v1n)
.endc
.include benches/pd_measure.spice
.end
