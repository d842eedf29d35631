Stand-in wake bench with a filter of an unknown cell
.include spice/biquad.spice
.include benches/fixture.spice

* pd high until 3 us
vpdx pdx 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
xdut vcm vcm outp outn vcm 0 0 0 0 0 pdx vdd 0 nofilter

.control
tran 1n 8u 0 2n
let fall = -1
let settle = -1
let wake = 1000
meas tran fall when v(pdx)=0.6 fall=1
meas tran settle when v(outp)=0.69 rise=1
if (fall > 0) and (settle > fall)
  let wake = 1e6 * (settle - fall)
end
echo "wake_us = $&wake"
.endc
.end
