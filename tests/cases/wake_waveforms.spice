* Synthetic outputs for the wake measure
* The tone's amplitude returns as 1 - exp(-t/tau_amp) after pd falls at 2.8 us,
* to gain times its value before pd, shifted by phase degrees. The common mode
* returns from 0.2 V above 0.7 V with tau_cm, or ramps by drift volts a microsecond.
* Node stuck is a pd that rises and never falls.
.param amp=0.1 gain=1 phase=0 tau_amp=0.5u tau_cm=1u drift=0
.param hz=10meg rise=0.8u fall=2.8u
vpd pd 0 pwl(0 0 0.8u 0 0.801u 1.2 2.8u 1.2 2.801u 0)
vstuck stuck 0 pwl(0 0 0.8u 0 0.801u 1.2)
benv env 0 v = time < rise ? amp : time < fall ? 0 : amp * gain * (1 - exp(-(time - fall) / tau_amp))
bdiff diff 0 v = v(env) * sin(2 * pi * hz * time + (time < fall ? 0 : phase * pi / 180))
bcm cm 0 v = time < rise ? 0.7 : time < fall ? 0 : 0.7 + 0.2 * exp(-(time - fall) / tau_cm) + drift * (time - fall) * 1e6
boutp outp 0 v = v(cm) + v(diff) / 2
boutn outn 0 v = v(cm) - v(diff) / 2
renv env 0 1k
rdiff diff 0 1k
rcm cm 0 1k
routp outp 0 1k
routn outn 0 1k
