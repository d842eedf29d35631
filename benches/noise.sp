* Output noise integrated from 1 kHz to 10 MHz
.include spice/biquad.spice
.include benches/fixture.spice

* Input source with 1 kOhm a side
vinp srcp vcm_src dc 0 ac 1
rinp srcp inp 1k
rinn vcm_src inn 1k
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad
.include benches/headroom.spice

* Keep each device's integrated noise (summary count 1) for the split by
* device group in benches/noise_groups.tcl
.noise v(outp,outn) vinp dec 20 1k 10meg 1
.control
run
setplot noise2
let noise_uv = 1e6*onoise_total
print noise_uv

* Write the integrated noise of every device
set filetype=ascii
write noise_devices.raw
.endc
.end
