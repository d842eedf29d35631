* RC stand-in for the trim search
* Each side is one pole, 1/(2 pi R C(code)), with C(code) = 1.58 pF + code 33 fF,
* so code 13 is the nearest to 10 MHz. The bits switch binary capacitors to
* ground through the fixture's own source names, and the resistors' tc1 moves
* the pole with temperature.
.param code=12
.param vdd=1.2
vinp sinp 0 dc 0 ac 0.5
vinn sinn 0 dc 0 ac 0.5 180
rp sinp outp 7.9k tc1=2e-3
rn sinn outn 7.9k tc1=2e-3
cp outp 0 1.58p
cn outn 0 1.58p

* Supplies and bits as in the bench fixture
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}
et0 t0 0 vdd 0 {floor(code/1)-2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et3 t3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et4 t4 0 vdd 0 {floor(code/16)-2*floor(code/32)}

* Binary capacitors, 33 fF a unit
* Each bit is a conductance of 1 kS per volt of its bit line, which the AC
* analysis linearises at the operating point; 1 TOhm keeps an open bit's
* node defined.
cp0 outp bp0 33f
cp1 outp bp1 66f
cp2 outp bp2 132f
cp3 outp bp3 264f
cp4 outp bp4 528f
cn0 outn bn0 33f
cn1 outn bn1 66f
cn2 outn bn2 132f
cn3 outn bn3 264f
cn4 outn bn4 528f
bp0 bp0 0 i=v(bp0)*v(t0)*1e3
bp1 bp1 0 i=v(bp1)*v(t1)*1e3
bp2 bp2 0 i=v(bp2)*v(t2)*1e3
bp3 bp3 0 i=v(bp3)*v(t3)*1e3
bp4 bp4 0 i=v(bp4)*v(t4)*1e3
bn0 bn0 0 i=v(bn0)*v(t0)*1e3
bn1 bn1 0 i=v(bn1)*v(t1)*1e3
bn2 bn2 0 i=v(bn2)*v(t2)*1e3
bn3 bn3 0 i=v(bn3)*v(t3)*1e3
bn4 bn4 0 i=v(bn4)*v(t4)*1e3
rp0 bp0 0 1e12
rp1 bp1 0 1e12
rp2 bp2 0 1e12
rp3 bp3 0 1e12
rp4 bp4 0 1e12
rn0 bn0 0 1e12
rn1 bn1 0 1e12
rn2 bn2 0 1e12
rn3 bn3 0 1e12
rn4 bn4 0 1e12
.end
