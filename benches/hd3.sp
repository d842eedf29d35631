* Third harmonic for 200 mVpp differential at 1 MHz
.include spice/biquad.spice
.include benches/fixture.spice

* Tone through 1 kOhm a side
vinp srcp vcm_src dc 0 sin(0 50m 1meg)
vinn srcn vcm_src dc 0 sin(0 -50m 1meg)
rinp srcp inp 1k
rinn srcn inn 1k
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad
.include benches/headroom.spice

* The first period lets the filter settle, and fourier reads the second.
.tran 2n 2u 0 2n
.control
set fourgridsize=2000
run
let vout = v(outp) - v(outn)
fourier 1meg vout
let spectrum = fourier11
let hd3_dbc = 20*log10(spectrum[1][3]/spectrum[1][1])
print hd3_dbc
.endc
.end
