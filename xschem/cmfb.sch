v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback amplifier} -660 -470 0 0 0.5 0.5 {}
T {MPD dummy diode, holds both halves
of each pair at equal Vds. L 2 um
matches the controlled loads} -660 -330 0 0 0.2 0.2 {}
T {MPC cmc diode. A controlled load is 0.38 of it,
so at balance each carries the 3.8 units that
a tail leaves after its fixed load and MQ} 130 -330 0 0 0.2 0.2 {}
T {MA1, MA2, MB1, MB2 in 6 um fingers, L 0.5 um,
near the input pair's gm/Id} -660 -60 0 0 0.2 0.2 {}
T {MTA, MTB ten vbn unit fingers each} -660 95 0 0 0.2 0.2 {}
T {Differential-difference amplifier. cmc rises with the output common mode.
At balance each pair splits evenly, and cmc sets each controlled load to 0.38 of the diode current.} -660 290 0 0 0.2 0.2 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -700 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -700 80 0 0 {name=p3 lab=vcm}
C {opin.sym} 700 -190 0 0 {name=p4 lab=cmc}
C {ipin.sym} -700 150 0 0 {name=p5 lab=vbn}
C {iopin.sym} -700 -360 0 1 {name=p6 lab=vdd}
C {iopin.sym} -700 260 0 1 {name=p7 lab=vss}
N -700 -360 700 -360 {lab=vdd}
N -700 260 700 260 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -280 0 0 {name=MPD l=2u w=76.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -320 -310 -320 -360 {lab=vdd}
N -320 -280 -310 -280 {lab=vdd}
N -310 -280 -310 -360 {lab=vdd}
N -320 -250 -320 -200 {lab=da}
N -320 -200 -320 -160 {lab=da}
N -360 -280 -360 -200 {lab=da}
N -360 -200 -320 -200 {lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -280 0 0 {name=MPC l=2u w=76.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -310 0 -360 {lab=vdd}
N 0 -280 10 -280 {lab=vdd}
N 10 -280 10 -360 {lab=vdd}
N 0 -250 0 -220 {lab=cmc}
N 0 -220 0 -190 {lab=cmc}
N 0 -190 0 -110 {lab=cmc}
N -40 -280 -40 -220 {lab=cmc}
N -40 -220 0 -220 {lab=cmc}
N 0 -190 700 -190 {lab=cmc}
N -320 -160 320 -160 {lab=da}
N -320 -160 -320 -30 {lab=da}
N 320 -160 320 -30 {lab=da}
N -80 -110 0 -110 {lab=cmc}
N 0 -110 80 -110 {lab=cmc}
N -80 -110 -80 -30 {lab=cmc}
N 80 -110 80 -30 {lab=cmc}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 0 0 0 {name=MA1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 1 {name=MA2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MB2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=MB1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -700 0 -360 0 {lab=outp}
N -40 0 40 0 {lab=vcm}
N 0 0 0 40 {lab=vcm}
C {lab_pin.sym} 0 40 0 0 {name=l1 sig_type=std_logic lab=vcm}
N 360 0 380 0 {lab=outn}
C {lab_pin.sym} 380 0 0 1 {name=l2 sig_type=std_logic lab=outn}
N -320 0 -310 0 {lab=vss}
N -310 0 -310 50 {lab=vss}
C {lab_pin.sym} -310 50 0 1 {name=l3 sig_type=std_logic lab=vss}
N -80 0 -90 0 {lab=vss}
N -90 0 -90 50 {lab=vss}
C {lab_pin.sym} -90 50 0 0 {name=l4 sig_type=std_logic lab=vss}
N 80 0 90 0 {lab=vss}
N 90 0 90 50 {lab=vss}
C {lab_pin.sym} 90 50 0 1 {name=l5 sig_type=std_logic lab=vss}
N 320 0 310 0 {lab=vss}
N 310 0 310 50 {lab=vss}
C {lab_pin.sym} 310 50 0 0 {name=l6 sig_type=std_logic lab=vss}
N -320 30 -320 90 {lab=ta}
N -80 30 -80 90 {lab=ta}
N -320 90 -200 90 {lab=ta}
N -200 90 -80 90 {lab=ta}
N -200 90 -200 120 {lab=ta}
C {lab_wire.sym} -260 90 0 0 {name=l7 sig_type=std_logic lab=ta}
N 80 30 80 90 {lab=tb}
N 320 30 320 90 {lab=tb}
N 80 90 200 90 {lab=tb}
N 200 90 320 90 {lab=tb}
N 200 90 200 120 {lab=tb}
C {lab_wire.sym} 260 90 0 0 {name=l8 sig_type=std_logic lab=tb}
C {lab_wire.sym} -160 -160 0 0 {name=l9 sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 150 0 0 {name=MTA l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 150 0 1 {name=MTB l=4u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -700 150 -240 150 {lab=vbn}
N 240 150 260 150 {lab=vbn}
C {lab_pin.sym} 260 150 0 1 {name=l10 sig_type=std_logic lab=vbn}
N -200 180 -200 260 {lab=vss}
N -200 150 -190 150 {lab=vss}
N -190 150 -190 260 {lab=vss}
N 200 180 200 260 {lab=vss}
N 200 150 190 150 {lab=vss}
N 190 150 190 260 {lab=vss}
