v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback amplifier} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate.py from its device table} -400 -305 0 0 0.2 0.2 {}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -220 0 0 {name=p4 lab=cmc}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPD l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Dummy diode, keeps both halves of each pair at the same Vds} 90 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPC l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l5 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 680 -200 0 1 {name=l6 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 720 -230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {cmc diode, twice a controlled load: the four controlled loads carry the 24 uA it carries} 790 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=0.5u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 0 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Pairs at the input pair's density, so their tails sit at the main tails' Vds} 90 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MA2 l=0.5u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l13 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 230 0 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 270 30 0 0 {name=l15 sig_type=std_logic lab=ta}
C {lab_pin.sym} 270 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MB1 l=0.5u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 sig_type=std_logic lab=da}
C {lab_pin.sym} 480 0 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 30 0 0 {name=l19 sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MB2 l=0.5u w=7.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l21 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 730 0 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 770 30 0 0 {name=l23 sig_type=std_logic lab=tb}
C {lab_pin.sym} 770 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MTA l=2u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l25 sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 200 0 1 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Two bias references each, 24.5 uA a pair at tt} 190 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MTB l=2u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=tb}
C {lab_pin.sym} 580 200 0 1 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Differential-difference amplifier. cmc rises with the output common mode} -400 320 0 0 0.2 0.2 {}
T {At balance each pair splits evenly, and cmc sets each controlled load to half the diode current} -400 350 0 0 0.2 0.2 {}
