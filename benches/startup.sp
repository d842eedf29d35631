Bias start-up delay, ramped supply and zero-current state

.include spice/biquad.spice
.include benches/fixture.spice

* Input through 1 kOhm a side
vinp sinp 0 dc {vcm}
vinn sinn 0 dc {vcm}
rinp sinp inp 1k
rinn sinn inn 1k

* Filter on a supply ramped from 0 in 10 us
vramp vdda 0 pwl(0 0 10u {vdd})
xramp inp inn outp outn vcm t0 t1 t2 t3 t4 vdda 0 biquad

* Second filter on a supply stepped in 1 ns, with its own next stage
vhold vddh 0 pwl(0 0 1n {vdd})
xhold inp inn holdp holdn vcm t0 t1 t2 t3 t4 vddh 0 biquad
vsuph vddlh 0 {vdd}
xhbias hvbn hvbp vddlh 0 bias
xhnext holdp holdn hnextn hnextp hnextp hnextn vcm hvbn hvbp hcmc hcmc t0 t1 t2 t3 t4 vddlh 0 integrator

* The held filter's reference starts with no current: only the start-up branch can turn it on.
.ic v(xhold.xcore.vbn)=0 v(xhold.xcore.vbp)={vdd} v(xhold.xcore.xbias.rb)=0

.control
set noaskquit
save v(vdda) v(vddh) v(xramp.xcore.xbias.rb) v(xhold.xcore.xbias.rb)
* The run lasts 40 us so that a reference which misses the 10 us row still
* settles before its final current is read. Steps of up to 500 ns suffice,
* because the edges of both starts set their own steps.
tran 10n 40u 0 500n uic

* Take the reference current from the voltage on its resistor
* A reference that never starts prints 1000 us, so it can never read as 0.
let supply = v(vdda)
let rb = v(xramp.xcore.xbias.rb)
meas tran ramp_supply find supply at=39u
meas tran ramp_final find rb at=39u
let delay = 1000
if ramp_final > 0.01
  let level = 0.9*ramp_supply
  let half = 0.5*ramp_final
  meas tran ramp_t90 when supply=$&level rise=1
  meas tran ramp_half when rb=$&half rise=1
  let delay = max(0, 1e6*(ramp_half - ramp_t90))
end
echo "case ramp"
echo "delay_us = $&delay"

* Repeat for the held supply
let supply = v(vddh)
let rb = v(xhold.xcore.xbias.rb)
meas tran hold_supply find supply at=39u
meas tran hold_final find rb at=39u
let delay = 1000
if hold_final > 0.01
  let level = 0.9*hold_supply
  let half = 0.5*hold_final
  meas tran hold_t90 when supply=$&level rise=1
  meas tran hold_half when rb=$&half rise=1
  let delay = max(0, 1e6*(hold_half - hold_t90))
end
echo "case hold"
echo "delay_us = $&delay"
.endc

.end
