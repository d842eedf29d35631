* Bench fixture

* Supply, reference and trim code
* A deck that starts from power-up sets vstart=0 and its ramp after this include.
* The bits follow vdd, so they are right during a supply ramp too.
.param code=12 vstart={vdd} ramp=1n
vsup vdd 0 dc {vdd} pwl(0 {vstart} {ramp} {vdd})
vref vcm_src 0 {vcm}
rref vcm_src vcm 1k
et0 t0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et3 t3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et4 t4 0 vdd 0 {floor(code/16)-2*floor(code/32)}

* Power-down held low: the filter runs
vpd pd 0 0

* Next stage on a supply of its own
vsupl vddl 0 {vdd}
xnbias nvbn nvbp npdb 0 vddl 0 bias
xnext outp outn nextn nextp nextp nextn vcm nvbn nvbp ncmc ncmc t0 t1 t2 t3 t4 vddl 0 integrator
