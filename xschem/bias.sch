v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -500 -430 0 0 0.5 0.5 {}
T {MPA mirror,
48 um2 for matching} -500 -270 0 0 0.2 0.2 {}
T {MPB vbp reference at the
loads' density (L 2 um)} 120 -310 0 0 0.2 0.2 {}
T {MN1 vbn reference, a quarter tail at
the tails' density, 50 um2 for matching} -500 -20 0 0 0.2 0.2 {}
T {MN2 K = 4} 120 -40 0 0 0.2 0.2 {}
T {RB 5.0 kOhm sets
13.9 uA a branch at tt} 120 80 0 0 0.2 0.2 {}
T {MS1 start-up pull-up,
well under 1 uA} 560 -270 0 0 0.2 0.2 {}
T {MS2 pulls st low once vbn
is up, so MS3 turns off} 560 -20 0 0 0.2 0.2 {}
T {MS3 kicks vbp
current into vbn
at start-up} 275 -75 0 0 0.2 0.2 {}
T {Constant-gm reference. The start-up branch acts only while vbn is low.} -500 260 0 0 0.2 0.2 {}
C {opin.sym} 740 -120 0 0 {name=p1 lab=vbn}
C {opin.sym} 740 -160 0 0 {name=p2 lab=vbp}
C {iopin.sym} -540 -320 0 1 {name=p3 lab=vdd}
C {iopin.sym} -540 220 0 1 {name=p4 lab=vss}
N -540 -320 740 -320 {lab=vdd}
N -540 220 740 220 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -240 0 1 {name=MPA l=2u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -240 0 0 {name=MPB l=2u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -270 -200 -320 {lab=vdd}
N -200 -240 -210 -240 {lab=vdd}
N -210 -240 -210 -320 {lab=vdd}
N 0 -270 0 -320 {lab=vdd}
N 0 -240 10 -240 {lab=vdd}
N 10 -240 10 -320 {lab=vdd}
N -160 -240 -80 -240 {lab=vbp}
N -80 -240 -40 -240 {lab=vbp}
N -80 -240 -80 -180 {lab=vbp}
N -80 -180 0 -180 {lab=vbp}
N 0 -210 0 -200 {lab=vbp}
N 0 -200 0 -180 {lab=vbp}
N 0 -180 0 -30 {lab=vbp}
N -200 -210 -200 -90 {lab=vbn}
N -200 -90 -200 -50 {lab=vbn}
N -200 -50 -200 -30 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 1 {name=MN1 l=2u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MN2 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N -160 0 -120 0 {lab=vbn}
N -120 0 -40 0 {lab=vbn}
N -120 0 -120 -50 {lab=vbn}
N -120 -50 -200 -50 {lab=vbn}
N -200 30 -200 220 {lab=vss}
N -200 0 -210 0 {lab=vss}
N -210 0 -210 220 {lab=vss}
N 0 0 10 0 {lab=vss}
N 10 0 10 60 {lab=vss}
C {lab_pin.sym} 10 60 0 1 {name=l1 sig_type=std_logic lab=vss}
N 0 30 0 70 {lab=rb}
C {lab_wire.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=rb}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RB w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
N 0 130 0 220 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -120 0 1 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 -150 260 -200 {lab=vbp}
N 260 -200 0 -200 {lab=vbp}
C {lab_wire.sym} 200 -200 0 0 {name=l5 sig_type=std_logic lab=vbp}
N 260 -120 250 -120 {lab=vss}
N 250 -120 250 -170 {lab=vss}
C {lab_pin.sym} 250 -170 0 0 {name=l3 sig_type=std_logic lab=vss}
N 260 -90 -200 -90 {lab=vbn}
C {lab_wire.sym} -60 -90 0 0 {name=l6 sig_type=std_logic lab=vbn}
N 260 -90 260 0 {lab=vbn}
N 260 0 360 0 {lab=vbn}
N 300 -120 400 -120 {lab=st}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 1 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 -270 400 -320 {lab=vdd}
N 400 -240 390 -240 {lab=vdd}
N 390 -240 390 -320 {lab=vdd}
N 440 -240 540 -240 {lab=vss}
N 540 -240 540 220 {lab=vss}
N 400 -210 400 -120 {lab=st}
N 400 -120 400 -30 {lab=st}
C {lab_wire.sym} 400 -160 0 0 {name=l4 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MS2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 30 400 220 {lab=vss}
N 400 0 410 0 {lab=vss}
N 410 0 410 220 {lab=vss}
