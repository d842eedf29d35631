* RC stand-in for the trim search
* Each side is one pole, 1/(2 pi R C(code)), with C(code) = 1.58 pF + code 33 fF,
* so code 13 is the nearest to 10 MHz. The resistors' tc1 moves the
* pole with temperature.
.param code=12
.param vdd=1.2
.param cap={1.58p + code*33f}
vinp sinp 0 dc 0 ac 0.5
vinn sinn 0 dc 0 ac 0.5 180
rp sinp outp 7.9k tc1=2e-3
rn sinn outn 7.9k tc1=2e-3
cp outp 0 {cap}
cn outn 0 {cap}
vsup vdd 0 {vdd}
.end
