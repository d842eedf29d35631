* Damped integrator: output common mode and DC gain at 1.08 V
.include build/netlist/bias.spice

* Supply, reference and trim code as in the filter's fixture
.param code=12
vsup vdd 0 {vdd}
vref vcm_src 0 {vcm}
rref vcm_src vcm 1k
et0 t0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et3 t3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et4 t4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
xbias vbn vbp pdb 0 vdd 0 bias

* Input a through 1 kOhm a side, input b crossed onto the output
vinp srcp vcm_src dc 0 ac 0.5
vinn srcn vcm_src dc 0 ac -0.5
rinp srcp inp 1k
rinn srcn inn 1k
xdut inp inn outn outp outp outn vcm vbn vbp cmc cmc t0 t1 t2 t3 t4 vdd 0 integrator

* A second one loads the output as the next stage would
xload outp outn loadn loadp loadp loadn vcm vbn vbp lcmc lcmc t0 t1 t2 t3 t4 vdd 0 integrator

.control
op
let cm_error_mv = 1000*abs((v(outp) + v(outn))/2 - v(vcm))
print cm_error_mv
ac lin 1 100k 100k
let gain_db = db(v(outp) - v(outn))
print gain_db
.endc
.end
