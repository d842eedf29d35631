v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -660 -560 0 0 0.5 0.5 {}
T {MPA mirror, MPB vbp reference,
five vbp unit fingers each} -660 -400 0 0 0.2 0.2 {}
T {MN1 vbn reference,
five vbn unit fingers} -660 -150 0 0 0.2 0.2 {}
T {MNC cascode holds MN2's
drain near MN1's, so the current
barely moves with the supply} 80 -235 0 0 0.2 0.2 {}
T {MN2 K = 2. A smaller K than 4 takes
about 40 mV off RB's drop, which MNC and MN2
share at 1.08 V} 110 -130 0 0 0.2 0.2 {}
T {RB 2.2 kOhm sets the reference,
about 21 uA at tt} 110 -40 0 0 0.2 0.2 {}
T {MQB one vbp unit
for the cascode bias} 480 -390 0 0 0.2 0.2 {}
T {MDB1 replica of
MNC's density} 480 -265 0 0 0.2 0.2 {}
T {MDB2 two vbn unit fingers at one unit's
current, so MN2's drain sits about 50 mV
under vbn and MNC keeps its Vdsat at ss, cold} 480 -145 0 0 0.2 0.2 {}
T {MS1 start-up pull-up, 2.0 to 3.5 uA, so the
reference reaches half its current within 2 us of
release at slow. pd on its gate cuts it in power-down} 880 -400 0 0 0.2 0.2 {}
T {MS2 pulls st low once vbn is up,
so MS3 and MS4 turn off} 480 10 0 0 0.2 0.2 {}
T {MS3 kicks vbp current
into vbn at start-up} 1010 -130 0 0 0.2 0.2 {}
T {MS4 lifts vcasb during start-up,
since MNC blocks MN2 until
vcasb is up} 1210 -230 0 0 0.2 0.2 {}
T {Constant-gm reference. The start-up branch acts only while vbn is low.} -660 160 0 0 0.2 0.2 {}
C {opin.sym} 1400 -120 0 0 {name=p1 lab=vbn}
C {opin.sym} 1400 -160 0 0 {name=p2 lab=vbp}
C {opin.sym} 1400 -200 0 0 {name=p5 lab=pdb}
C {ipin.sym} -700 -480 0 0 {name=p6 lab=pd}
C {iopin.sym} -700 -440 0 1 {name=p3 lab=vdd}
C {iopin.sym} -700 120 0 1 {name=p4 lab=vss}
N -700 -440 1400 -440 {lab=vdd}
N -700 120 1400 120 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -360 0 1 {name=MPA l=4u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -360 0 0 {name=MPB l=4u w=45u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -390 -200 -440 {lab=vdd}
N -200 -360 -210 -360 {lab=vdd}
N -210 -360 -210 -440 {lab=vdd}
N 0 -390 0 -440 {lab=vdd}
N 0 -360 10 -360 {lab=vdd}
N 10 -360 10 -440 {lab=vdd}
N -160 -360 -80 -360 {lab=vbp}
N -80 -360 -40 -360 {lab=vbp}
N -80 -360 -80 -300 {lab=vbp}
N -80 -300 0 -300 {lab=vbp}
N 0 -330 0 -300 {lab=vbp}
N 0 -300 0 -280 {lab=vbp}
N 0 -300 120 -300 {lab=vbp}
N 120 -300 120 -360 {lab=vbp}
N 120 -360 360 -360 {lab=vbp}
C {lab_wire.sym} 240 -360 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -250 0 1 {name=MNC l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -250 -10 -250 {lab=vss}
N -10 -250 -10 -205 {lab=vss}
C {lab_pin.sym} -10 -205 0 0 {name=l2 sig_type=std_logic lab=vss}
N 0 -220 0 -160 {lab=d2}
C {lab_wire.sym} 0 -185 0 1 {name=l3 sig_type=std_logic lab=d2}
N 40 -250 320 -250 {lab=vcasb}
N 320 -250 320 -290 {lab=vcasb}
N 320 -290 400 -290 {lab=vcasb}
C {lab_wire.sym} 360 -290 0 0 {name=l4 sig_type=std_logic lab=vcasb}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -130 0 1 {name=MN1 l=4u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -130 0 0 {name=MN2 l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -330 -200 -180 {lab=vbn}
N -200 -180 -200 -160 {lab=vbn}
C {lab_wire.sym} -200 -250 0 1 {name=l5 sig_type=std_logic lab=vbn}
N -160 -130 -120 -130 {lab=vbn}
N -120 -130 -40 -130 {lab=vbn}
N -120 -130 -120 -180 {lab=vbn}
N -120 -180 -200 -180 {lab=vbn}
N -200 -100 -200 120 {lab=vss}
N -200 -130 -210 -130 {lab=vss}
N -210 -130 -210 120 {lab=vss}
N 0 -130 10 -130 {lab=vss}
N 10 -130 10 -85 {lab=vss}
C {lab_pin.sym} 10 -85 0 1 {name=l6 sig_type=std_logic lab=vss}
N 0 -100 0 -60 {lab=rb}
C {lab_wire.sym} 0 -70 0 0 {name=l7 sig_type=std_logic lab=rb}
C {sg13g2_pr/rppd.sym} 0 -30 0 0 {name=RB w=1u l=8.3u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
N 0 0 0 120 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -360 0 0 {name=MQB l=4u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 -390 400 -440 {lab=vdd}
N 400 -360 410 -360 {lab=vdd}
N 410 -360 410 -440 {lab=vdd}
N 400 -330 400 -290 {lab=vcasb}
N 400 -290 400 -280 {lab=vcasb}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -250 0 1 {name=MDB1 l=1u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -250 440 -290 {lab=vcasb}
N 440 -290 400 -290 {lab=vcasb}
N 400 -250 390 -250 {lab=vss}
N 390 -250 390 -205 {lab=vss}
C {lab_pin.sym} 390 -205 0 0 {name=l8 sig_type=std_logic lab=vss}
N 400 -220 400 -180 {lab=ddb}
N 400 -180 400 -160 {lab=ddb}
C {lab_wire.sym} 400 -200 0 1 {name=l9 sig_type=std_logic lab=ddb}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -130 0 1 {name=MDB2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -130 440 -180 {lab=ddb}
N 440 -180 400 -180 {lab=ddb}
N 400 -100 400 120 {lab=vss}
N 400 -130 390 -130 {lab=vss}
N 390 -130 390 120 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -360 0 1 {name=MS1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -390 760 -440 {lab=vdd}
N 760 -360 750 -360 {lab=vdd}
N 750 -360 750 -440 {lab=vdd}
N 800 -360 820 -360 {lab=pd}
C {lab_pin.sym} 820 -360 0 1 {name=l10 sig_type=std_logic lab=pd}
N 760 -330 760 -300 {lab=st}
N 760 -300 760 -200 {lab=st}
N 760 -200 760 -160 {lab=st}
C {lab_wire.sym} 760 -250 0 1 {name=l11 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -130 0 0 {name=MS2 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -130 700 -130 {lab=vbn}
C {lab_pin.sym} 700 -130 0 0 {name=l12 sig_type=std_logic lab=vbn}
N 760 -100 760 120 {lab=vss}
N 760 -130 770 -130 {lab=vss}
N 770 -130 770 120 {lab=vss}
N 760 -200 940 -200 {lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -230 980 -260 {lab=vbp}
N 980 -260 940 -260 {lab=vbp}
C {lab_pin.sym} 940 -260 0 0 {name=l13 sig_type=std_logic lab=vbp}
N 980 -170 980 -140 {lab=vbn}
N 980 -140 940 -140 {lab=vbn}
C {lab_pin.sym} 940 -140 0 0 {name=l14 sig_type=std_logic lab=vbn}
N 980 -200 990 -200 {lab=vss}
N 990 -200 990 120 {lab=vss}
N 760 -300 1140 -300 {lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -330 1180 -440 {lab=vdd}
N 1180 -270 1180 -240 {lab=vcasb}
N 1180 -240 1140 -240 {lab=vcasb}
C {lab_pin.sym} 1140 -240 0 0 {name=l15 sig_type=std_logic lab=vcasb}
N 1180 -300 1190 -300 {lab=vss}
N 1190 -300 1190 120 {lab=vss}
T {Power-down: pd high pulls vbn to vss and vbp to vdd,
cuts MS1 at its gate and clamps st low, so that no
branch carries a standing current} 1520 -560 0 0 0.2 0.2 {}
T {MIP, MIN inverter for pdb, at minimum
length: it drives only three small gates} 1520 -470 0 0 0.2 0.2 {}
T {MPU empties vbp's gate charge in
about 0.2 us. L 0.5 um, not minimum,
keeps its leakage low when off} 1760 -470 0 0 0.2 0.2 {}
T {MND empties vbn's gate charge in
about 0.2 us, L 0.5 um as MPU} 1520 -60 0 0 0.2 0.2 {}
T {MSC holds st low. MS1 is off in
power-down, so it carries no current
and the smallest device serves} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -360 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -390 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -360 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -360 0 0 {name=l22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 -330 0 1 {name=l23 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 1 {name=l24 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1580 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -200 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 -170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=MPU l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -360 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -360 0 0 {name=l30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1820 -330 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1580 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -100 0 0 {name=l34 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1580 -70 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MSC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l36 sig_type=std_logic lab=st}
C {lab_pin.sym} 1820 -100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l38 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 -70 0 1 {name=l39 sig_type=std_logic lab=vss}
