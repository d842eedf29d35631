* Pair with resistor loads and an ideal tail
vsup vdd 0 1.2
vmm_drive drive 0 dc 0.9 ac 1
rload1 vdd outp 1k
rload2 vdd outn 1k
itail tail 0 250u
xdut drive drive outp outn tail pair
