v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source-degenerated transconductor} -960 -600 0 0 0.5 0.5 {}
T {MF1, MF2 fixed loads, 3.4 times MPB each: 3/4 of the
tail, plus the tails' higher Vds and the cross-coupled pair.
Vdsat 0.22 V at ff, 164 um2 for offset} -960 -470 0 0 0.2 0.2 {}
T {MC1, MC2 controlled loads, each half the cmfb diode.
L 1 um holds the cmc pole near 100 MHz} -960 -385 0 0 0.2 0.2 {}
T {M1, M2 input pair, gm 1.0 mS at 59 uA (gm/Id 18).
15 um2 for offset, L 0.5 um for low parasitic C} -960 -220 0 0 0.2 0.2 {}
T {R_s 8.3 kOhm, so T = gm R_s / 2 = 4.3
and G = 195 uS at tt} -150 -20 0 0 0.2 0.2 {}
T {MT1, MT2 tails, 4 times MN1 each.
W/L 50 for Vdsat 0.13 V, 200 um2 for offset} -960 0 0 0 0.2 0.2 {}
T {MX1, MX2 cross-coupled pair. Its negative
conductance cancels most of the output
conductance, so the integrator gain is 44 or
more in magnitude. Narrow (0.8 um) to stay in
moderate inversion and linear at 200 mVpp,
where a wide weak-inversion pair gave an
HD3 of -39.6 dBc} 1000 -230 0 0 0.2 0.2 {}
T {MXT one unit finger, a fifth of MN1, 2.8 uA at tt} 820 80 0 0 0.2 0.2 {}
T {v(outp) - v(outn) rises with v(inp) - v(inn).
Tails and fixed loads take their current density from the bias cell, the controlled loads from the cmfb diode.} -960 240 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -160 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -120 0 0 {name=p2 lab=inn}
C {opin.sym} 1400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} 1400 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} -1000 -340 0 0 {name=p5 lab=cmc}
C {ipin.sym} -1000 60 0 0 {name=p6 lab=vbn}
C {ipin.sym} -1000 -400 0 0 {name=p7 lab=vbp}
C {iopin.sym} -1000 -480 0 1 {name=p8 lab=vdd}
C {iopin.sym} -1000 200 0 1 {name=p9 lab=vss}
N -1000 -480 1400 -480 {lab=vdd}
N -1000 200 1400 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -400 0 0 {name=MF1 l=2u w=81.6u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -400 0 0 {name=MC1 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 1 {name=MC2 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 1 {name=MF2 l=2u w=81.6u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
N -400 -430 -400 -480 {lab=vdd}
N -160 -430 -160 -480 {lab=vdd}
N 160 -430 160 -480 {lab=vdd}
N 400 -430 400 -480 {lab=vdd}
N -400 -400 -390 -400 {lab=vdd}
N -390 -400 -390 -480 {lab=vdd}
N -160 -400 -150 -400 {lab=vdd}
N -150 -400 -150 -480 {lab=vdd}
N 160 -400 150 -400 {lab=vdd}
N 150 -400 150 -480 {lab=vdd}
N 400 -400 390 -400 {lab=vdd}
N 390 -400 390 -480 {lab=vdd}
N -1000 -400 -440 -400 {lab=vbp}
N -200 -400 -220 -400 {lab=cmc}
C {lab_pin.sym} -220 -400 0 0 {name=l1 sig_type=std_logic lab=cmc}
N 200 -400 220 -400 {lab=cmc}
C {lab_pin.sym} 220 -400 0 1 {name=l2 sig_type=std_logic lab=cmc}
N 440 -400 460 -400 {lab=vbp}
C {lab_pin.sym} 460 -400 0 1 {name=l3 sig_type=std_logic lab=vbp}
N -400 -370 -400 -340 {lab=outn}
N -160 -370 -160 -340 {lab=outn}
N -160 -340 -400 -340 {lab=outn}
N -400 -340 -400 -300 {lab=outn}
N -400 -300 -400 -190 {lab=outn}
N 400 -370 400 -340 {lab=outp}
N 160 -370 160 -340 {lab=outp}
N 160 -340 400 -340 {lab=outp}
N 400 -340 400 -260 {lab=outp}
N 400 -260 400 -190 {lab=outp}
N -400 -300 860 -300 {lab=outn}
N 860 -300 1400 -300 {lab=outn}
N 400 -260 680 -260 {lab=outp}
N 680 -260 1400 -260 {lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -160 0 0 {name=M1 l=0.5u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 1 {name=M2 l=0.5u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1000 -160 -440 -160 {lab=inp}
N 440 -160 460 -160 {lab=inn}
C {lab_pin.sym} 460 -160 0 1 {name=l4 sig_type=std_logic lab=inn}
N -400 -160 -390 -160 {lab=vss}
N -390 -160 -390 -100 {lab=vss}
C {lab_pin.sym} -390 -100 0 1 {name=l5 sig_type=std_logic lab=vss}
N 400 -160 390 -160 {lab=vss}
N 390 -160 390 -100 {lab=vss}
C {lab_pin.sym} 390 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
N -400 -130 -400 -40 {lab=sp}
N -400 -40 -400 30 {lab=sp}
N 400 -130 400 -40 {lab=sn}
N 400 -40 400 30 {lab=sn}
C {sg13g2_pr/rppd.sym} 0 -40 3 0 {name=RS w=1u l=32u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
N -400 -40 -30 -40 {lab=sp}
N 30 -40 400 -40 {lab=sn}
C {lab_wire.sym} -250 -40 0 0 {name=l11 sig_type=std_logic lab=sp}
C {lab_wire.sym} 250 -40 0 0 {name=l12 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 60 0 0 {name=MT1 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 1 {name=MT2 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1000 60 -440 60 {lab=vbn}
N 440 60 460 60 {lab=vbn}
C {lab_pin.sym} 460 60 0 1 {name=l7 sig_type=std_logic lab=vbn}
N -400 90 -400 200 {lab=vss}
N 400 90 400 200 {lab=vss}
N -400 60 -390 60 {lab=vss}
N -390 60 -390 200 {lab=vss}
N 400 60 390 60 {lab=vss}
N 390 60 390 200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 1 {name=MX1 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -160 0 0 {name=MX2 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 -190 680 -220 {lab=outp}
N 680 -220 680 -260 {lab=outp}
N 860 -190 860 -220 {lab=outn}
N 860 -220 860 -300 {lab=outn}
N 720 -160 860 -220 {lab=outn}
N 820 -160 680 -220 {lab=outp}
N 680 -160 670 -160 {lab=vss}
N 670 -160 670 -100 {lab=vss}
C {lab_pin.sym} 670 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
N 860 -160 870 -160 {lab=vss}
N 870 -160 870 -100 {lab=vss}
C {lab_pin.sym} 870 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
N 680 -130 680 -70 {lab=sx}
N 860 -130 860 -70 {lab=sx}
N 680 -70 770 -70 {lab=sx}
N 770 -70 860 -70 {lab=sx}
N 770 -70 770 0 {lab=sx}
C {lab_wire.sym} 725 -70 0 0 {name=l13 sig_type=std_logic lab=sx}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 30 0 0 {name=MXT l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 730 30 710 30 {lab=vbn}
C {lab_pin.sym} 710 30 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 770 60 770 200 {lab=vss}
N 770 30 780 30 {lab=vss}
N 780 30 780 200 {lab=vss}
