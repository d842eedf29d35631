* Synthetic bias lines and supply current for the pd measure
* pd rises at 0.2 us. vbn falls from 0.36 V with tau_vbn and vbp rises from
* 0.65 V to vdd with tau_vbp. The current drawn falls from 880 uA to leak,
* which then ramps by drift amperes a microsecond.
.param tau_vbn=0.2u tau_vbp=0.1u leak=0.5u drift=0.1u running=1
.param rise=0.2u
vpd pd 0 pwl(0 0 0.2u 0 0.201u 1.2)
vlow low 0 0
vsup vdd 0 1.2
bload vdd 0 i = time < rise ? 880u : leak + (880u - leak) * exp(-(time - rise) / 10n) + drift * (time - rise) * 1e6
bvbn vbn 0 v = time < rise ? 0.36 * running : 0.36 * running * exp(-(time - rise) / tau_vbn)
bvbp vbp 0 v = time < rise ? 1.2 - 0.55 * running : 1.2 - 0.55 * running * exp(-(time - rise) / tau_vbp)
voutp outp 0 3m
voutn outn 0 2m
vv1p v1p 0 5m
vv1n v1n 0 4m
rvbn vbn 0 1k
rvbp vbp 0 1k
