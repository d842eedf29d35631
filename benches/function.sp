* Two-tone rejection in transient at the nominal trim code
.include spice/biquad.spice
.include benches/fixture.spice

* Tones of 100 mVpp differential at 1 MHz and 40 MHz, through 1 kOhm a side
vinp srcp vcm_src dc 0 sin(0 25m 1meg) 
vinp40 srcp40 srcp dc 0 sin(0 25m 40meg)
vinn srcn vcm_src dc 0 sin(0 -25m 1meg)
vinn40 srcn40 srcn dc 0 sin(0 -25m 40meg)
rinp srcp40 inp 1k
rinn srcn40 inn 1k
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad
.include benches/headroom.spice

* Both tones are harmonics of 1 MHz, so one fourier of the last period reads each.
* The first period lets the filter settle, about 45 time constants of its poles.
* The 0.5 ns step holds the 40 MHz tone to 50 points a period; 1 ns reads
* 0.3 dB high at the fast corner.
.tran 0.5n 2u 0 0.5n
.control
set fourgridsize=4000
set nfreqs=41
run
let vout = v(outp) - v(outn)
fourier 1meg vout
let spectrum = fourier11
let tone1 = spectrum[1][1]
let tone40 = spectrum[1][40]
* Take the strongest component other than 1 MHz, which in a working filter is
* the 40 MHz tone. A filter that oscillates puts its own tone in between, and
* the ratio of the two input tones alone can then still look healthy.
let other = tone40
let k = 2
while k < 40
  let component = spectrum[1][k]
  if component > other
    let other = component
  end
  let k = k + 1
end
let rejection_db = 20*log10(tone1/other)
print rejection_db
.endc
.end
