v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate.py from its device table} -400 -305 0 0 0.2 0.2 {}
C {opin.sym} -400 -280 0 0 {name=p1 lab=vbn}
C {opin.sym} -400 -260 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=2u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Mirror, 48 um2 for matching} 90 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB l=2u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -200 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {vbp reference at the loads' density (L 2 um)} 490 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 1 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {vbn reference, a quarter tail at the tails' density, 50 um2 for matching} 90 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 0 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 4} 490 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 150 0 0 {name=RB w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 120 0 0 {name=l17 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 180 0 0 {name=l18 sig_type=std_logic lab=vss}
T {5.0 kOhm sets 13.9 uA a branch at tt} 510 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l19 sig_type=std_logic lab=st}
C {lab_pin.sym} 880 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {Start-up pull-up, well under 1 uA} 990 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MS2 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l23 sig_type=std_logic lab=st}
C {lab_pin.sym} 880 0 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Pulls st low once vbn is up, so MS3 turns off} 990 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 150 0 1 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 920 180 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 150 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Start-up kick from vbp into vbn} 990 120 0 0 0.15 0.15 {}
T {Constant-gm reference. The start-up branch acts only while vbn is low} -400 300 0 0 0.2 0.2 {}
