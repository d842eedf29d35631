* Filter AC response at the nominal trim code
.include spice/biquad.spice
.include benches/fixture.spice

* Input through 1 kOhm a side
vinp srcp vcm_src dc 0 ac 0.5
vinn srcn vcm_src dc 0 ac -0.5
rinp srcp inp 1k
rinn srcn inn 1k
xdut inp inn outp outn vcm t0 t1 t2 t3 t4 pd vdd 0 biquad
.include benches/headroom.spice

.ac dec 100 10k 100meg
.control
run
let response = db(v(outp) - v(outn))
meas ac gain_db find response at=100k
let corner_db = gain_db - 3
meas ac f3db when response=$&corner_db fall=1
let f3db_mhz = f3db/1e6
print f3db_mhz
.endc
.end
