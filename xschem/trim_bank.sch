v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim bank} -600 -1000 0 0 0.5 0.5 {}
T {p side above, n side below. A bit high switches its capacitors in, so code 31 is the largest capacitance.} -600 -940 0 0 0.25 0.25 {}
T {MIPk, MINk, MBPk, MBNk minimum size, the bits are static} -500 -600 0 0 0.2 0.2 {}
T {CFp, CFn 1.80 pF. With the extracted node parasitics,
code 0 at slow and code 31 at fast land
5% or more beyond 10 MHz} -520 -490 0 0 0.2 0.2 {}
T {Unit 6.97 um square, 74 fF at 1.5 fF/um2
and 0.04 fF/um. Bit k is 2^k whole units} 1640 -500 0 0 0.2 0.2 {}
T {Switches 0.5 um a unit, about 1.3 kOhm a unit
(1.6 kOhm at slow), pole near 1.3 GHz at slow.
Drawn, each row holds one bit, so a step is
about 68 fF a side, in proportion to its units} 1640 -380 0 0 0.2 0.2 {}
C {iopin.sym} 2000 -520 0 0 {name=p1 lab=outp}
C {iopin.sym} 2000 -220 0 0 {name=p2 lab=outn}
C {ipin.sym} -640 -800 0 0 {name=p3 lab=t0}
C {ipin.sym} -640 -770 0 0 {name=p4 lab=t1}
C {ipin.sym} -640 -740 0 0 {name=p5 lab=t2}
C {ipin.sym} -640 -710 0 0 {name=p6 lab=t3}
C {ipin.sym} -640 -680 0 0 {name=p7 lab=t4}
C {iopin.sym} -640 -860 0 1 {name=p8 lab=vdd}
C {iopin.sym} -640 10 0 1 {name=p9 lab=vss}
N -640 -860 2000 -860 {lab=vdd}
N -560 -620 1800 -620 {lab=vss}
N -560 -620 -560 -290 {lab=vss}
N -560 -290 -560 10 {lab=vss}
N -560 -290 1500 -290 {lab=vss}
N -640 10 2000 10 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -780 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -700 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -340 -810 -340 -860 {lab=vdd}
N -340 -780 -330 -780 {lab=vdd}
N -330 -780 -330 -860 {lab=vdd}
N -340 -670 -340 -620 {lab=vss}
N -340 -700 -330 -700 {lab=vss}
N -330 -700 -330 -620 {lab=vss}
N -380 -780 -380 -740 {lab=t0}
N -380 -740 -380 -700 {lab=t0}
N -340 -750 -340 -740 {lab=t0b}
N -340 -740 -340 -730 {lab=t0b}
N -380 -740 -420 -740 {lab=t0}
C {lab_pin.sym} -420 -740 0 0 {name=l1 sig_type=std_logic lab=t0}
N -340 -740 -180 -740 {lab=t0b}
C {lab_wire.sym} -190 -740 0 0 {name=l2 sig_type=std_logic lab=t0b}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -780 0 0 {name=MBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -700 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -140 -810 -140 -860 {lab=vdd}
N -140 -780 -130 -780 {lab=vdd}
N -130 -780 -130 -860 {lab=vdd}
N -140 -670 -140 -620 {lab=vss}
N -140 -700 -130 -700 {lab=vss}
N -130 -700 -130 -620 {lab=vss}
N -180 -780 -180 -740 {lab=t0b}
N -180 -740 -180 -700 {lab=t0b}
N -140 -750 -140 -740 {lab=g0}
N -140 -740 -140 -730 {lab=g0}
N -140 -740 -40 -740 {lab=g0}
C {lab_pin.sym} -40 -740 0 1 {name=l3 sig_type=std_logic lab=g0}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -780 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -700 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 -810 140 -860 {lab=vdd}
N 140 -780 150 -780 {lab=vdd}
N 150 -780 150 -860 {lab=vdd}
N 140 -670 140 -620 {lab=vss}
N 140 -700 150 -700 {lab=vss}
N 150 -700 150 -620 {lab=vss}
N 100 -780 100 -740 {lab=t1}
N 100 -740 100 -700 {lab=t1}
N 140 -750 140 -740 {lab=t1b}
N 140 -740 140 -730 {lab=t1b}
N 100 -740 60 -740 {lab=t1}
C {lab_pin.sym} 60 -740 0 0 {name=l4 sig_type=std_logic lab=t1}
N 140 -740 300 -740 {lab=t1b}
C {lab_wire.sym} 290 -740 0 0 {name=l5 sig_type=std_logic lab=t1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -780 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -700 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -810 340 -860 {lab=vdd}
N 340 -780 350 -780 {lab=vdd}
N 350 -780 350 -860 {lab=vdd}
N 340 -670 340 -620 {lab=vss}
N 340 -700 350 -700 {lab=vss}
N 350 -700 350 -620 {lab=vss}
N 300 -780 300 -740 {lab=t1b}
N 300 -740 300 -700 {lab=t1b}
N 340 -750 340 -740 {lab=g1}
N 340 -740 340 -730 {lab=g1}
N 340 -740 440 -740 {lab=g1}
C {lab_pin.sym} 440 -740 0 1 {name=l6 sig_type=std_logic lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -780 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -810 620 -860 {lab=vdd}
N 620 -780 630 -780 {lab=vdd}
N 630 -780 630 -860 {lab=vdd}
N 620 -670 620 -620 {lab=vss}
N 620 -700 630 -700 {lab=vss}
N 630 -700 630 -620 {lab=vss}
N 580 -780 580 -740 {lab=t2}
N 580 -740 580 -700 {lab=t2}
N 620 -750 620 -740 {lab=t2b}
N 620 -740 620 -730 {lab=t2b}
N 580 -740 540 -740 {lab=t2}
C {lab_pin.sym} 540 -740 0 0 {name=l7 sig_type=std_logic lab=t2}
N 620 -740 780 -740 {lab=t2b}
C {lab_wire.sym} 770 -740 0 0 {name=l8 sig_type=std_logic lab=t2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -780 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -810 820 -860 {lab=vdd}
N 820 -780 830 -780 {lab=vdd}
N 830 -780 830 -860 {lab=vdd}
N 820 -670 820 -620 {lab=vss}
N 820 -700 830 -700 {lab=vss}
N 830 -700 830 -620 {lab=vss}
N 780 -780 780 -740 {lab=t2b}
N 780 -740 780 -700 {lab=t2b}
N 820 -750 820 -740 {lab=g2}
N 820 -740 820 -730 {lab=g2}
N 820 -740 920 -740 {lab=g2}
C {lab_pin.sym} 920 -740 0 1 {name=l9 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -780 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -700 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 -810 1100 -860 {lab=vdd}
N 1100 -780 1110 -780 {lab=vdd}
N 1110 -780 1110 -860 {lab=vdd}
N 1100 -670 1100 -620 {lab=vss}
N 1100 -700 1110 -700 {lab=vss}
N 1110 -700 1110 -620 {lab=vss}
N 1060 -780 1060 -740 {lab=t3}
N 1060 -740 1060 -700 {lab=t3}
N 1100 -750 1100 -740 {lab=t3b}
N 1100 -740 1100 -730 {lab=t3b}
N 1060 -740 1020 -740 {lab=t3}
C {lab_pin.sym} 1020 -740 0 0 {name=l10 sig_type=std_logic lab=t3}
N 1100 -740 1260 -740 {lab=t3b}
C {lab_wire.sym} 1250 -740 0 0 {name=l11 sig_type=std_logic lab=t3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -780 0 0 {name=MBP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -700 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -810 1300 -860 {lab=vdd}
N 1300 -780 1310 -780 {lab=vdd}
N 1310 -780 1310 -860 {lab=vdd}
N 1300 -670 1300 -620 {lab=vss}
N 1300 -700 1310 -700 {lab=vss}
N 1310 -700 1310 -620 {lab=vss}
N 1260 -780 1260 -740 {lab=t3b}
N 1260 -740 1260 -700 {lab=t3b}
N 1300 -750 1300 -740 {lab=g3}
N 1300 -740 1300 -730 {lab=g3}
N 1300 -740 1400 -740 {lab=g3}
C {lab_pin.sym} 1400 -740 0 1 {name=l12 sig_type=std_logic lab=g3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -780 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -700 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -810 1580 -860 {lab=vdd}
N 1580 -780 1590 -780 {lab=vdd}
N 1590 -780 1590 -860 {lab=vdd}
N 1580 -670 1580 -620 {lab=vss}
N 1580 -700 1590 -700 {lab=vss}
N 1590 -700 1590 -620 {lab=vss}
N 1540 -780 1540 -740 {lab=t4}
N 1540 -740 1540 -700 {lab=t4}
N 1580 -750 1580 -740 {lab=t4b}
N 1580 -740 1580 -730 {lab=t4b}
N 1540 -740 1500 -740 {lab=t4}
C {lab_pin.sym} 1500 -740 0 0 {name=l13 sig_type=std_logic lab=t4}
N 1580 -740 1740 -740 {lab=t4b}
C {lab_wire.sym} 1730 -740 0 0 {name=l14 sig_type=std_logic lab=t4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -780 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -700 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1780 -810 1780 -860 {lab=vdd}
N 1780 -780 1790 -780 {lab=vdd}
N 1790 -780 1790 -860 {lab=vdd}
N 1780 -670 1780 -620 {lab=vss}
N 1780 -700 1790 -700 {lab=vss}
N 1790 -700 1790 -620 {lab=vss}
N 1740 -780 1740 -740 {lab=t4b}
N 1740 -740 1740 -700 {lab=t4b}
N 1780 -750 1780 -740 {lab=g4}
N 1780 -740 1780 -730 {lab=g4}
N 1780 -740 1880 -740 {lab=g4}
C {lab_pin.sym} 1880 -740 0 1 {name=l15 sig_type=std_logic lab=g4}
N 0 -520 2000 -520 {lab=outp}
C {sg13g2_pr/cap_cmim.sym} 0 -470 0 0 {name=CFp model=cap_cmim w=34.6e-6 l=34.6e-6 m=1 spiceprefix=X}
N 0 -500 0 -520 {lab=outp}
N 0 -440 0 -290 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -470 0 0 {name=C0p model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 250 -500 250 -520 {lab=outp}
N 250 -440 250 -390 {lab=bp0p}
C {lab_wire.sym} 250 -415 0 0 {name=l16 sig_type=std_logic lab=bp0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -360 0 0 {name=MS0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 250 -330 250 -290 {lab=vss}
N 250 -360 260 -360 {lab=vss}
N 260 -360 260 -290 {lab=vss}
N 210 -360 190 -360 {lab=g0}
C {lab_pin.sym} 190 -360 0 0 {name=l17 sig_type=std_logic lab=g0}
C {sg13g2_pr/cap_cmim.sym} 500 -470 0 0 {name=C1p[1:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 500 -500 500 -520 {lab=outp}
N 500 -440 500 -390 {lab=bp1p}
C {lab_wire.sym} 500 -415 0 0 {name=l18 sig_type=std_logic lab=bp1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -360 0 0 {name=MS1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -330 500 -290 {lab=vss}
N 500 -360 510 -360 {lab=vss}
N 510 -360 510 -290 {lab=vss}
N 460 -360 440 -360 {lab=g1}
C {lab_pin.sym} 440 -360 0 0 {name=l19 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 750 -470 0 0 {name=C2p[3:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 750 -500 750 -520 {lab=outp}
N 750 -440 750 -390 {lab=bp2p}
C {lab_wire.sym} 750 -415 0 0 {name=l20 sig_type=std_logic lab=bp2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 -360 0 0 {name=MS2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 750 -330 750 -290 {lab=vss}
N 750 -360 760 -360 {lab=vss}
N 760 -360 760 -290 {lab=vss}
N 710 -360 690 -360 {lab=g2}
C {lab_pin.sym} 690 -360 0 0 {name=l21 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 1000 -470 0 0 {name=C3p[7:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 1000 -500 1000 -520 {lab=outp}
N 1000 -440 1000 -390 {lab=bp3p}
C {lab_wire.sym} 1000 -415 0 0 {name=l22 sig_type=std_logic lab=bp3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -360 0 0 {name=MS3p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -330 1000 -290 {lab=vss}
N 1000 -360 1010 -360 {lab=vss}
N 1010 -360 1010 -290 {lab=vss}
N 960 -360 940 -360 {lab=g3}
C {lab_pin.sym} 940 -360 0 0 {name=l23 sig_type=std_logic lab=g3}
C {sg13g2_pr/cap_cmim.sym} 1250 -470 0 0 {name=C4p[15:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 1250 -500 1250 -520 {lab=outp}
N 1250 -440 1250 -390 {lab=bp4p}
C {lab_wire.sym} 1250 -415 0 0 {name=l24 sig_type=std_logic lab=bp4p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 -360 0 0 {name=MS4p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1250 -330 1250 -290 {lab=vss}
N 1250 -360 1260 -360 {lab=vss}
N 1260 -360 1260 -290 {lab=vss}
N 1210 -360 1190 -360 {lab=g4}
C {lab_pin.sym} 1190 -360 0 0 {name=l25 sig_type=std_logic lab=g4}
N 0 -220 2000 -220 {lab=outn}
C {sg13g2_pr/cap_cmim.sym} 0 -170 0 0 {name=CFn model=cap_cmim w=34.6e-6 l=34.6e-6 m=1 spiceprefix=X}
N 0 -200 0 -220 {lab=outn}
N 0 -140 0 10 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -170 0 0 {name=C0n model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 250 -200 250 -220 {lab=outn}
N 250 -140 250 -90 {lab=bp0n}
C {lab_wire.sym} 250 -115 0 0 {name=l26 sig_type=std_logic lab=bp0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -60 0 0 {name=MS0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 250 -30 250 10 {lab=vss}
N 250 -60 260 -60 {lab=vss}
N 260 -60 260 10 {lab=vss}
N 210 -60 190 -60 {lab=g0}
C {lab_pin.sym} 190 -60 0 0 {name=l27 sig_type=std_logic lab=g0}
C {sg13g2_pr/cap_cmim.sym} 500 -170 0 0 {name=C1n[1:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 500 -200 500 -220 {lab=outn}
N 500 -140 500 -90 {lab=bp1n}
C {lab_wire.sym} 500 -115 0 0 {name=l28 sig_type=std_logic lab=bp1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -60 0 0 {name=MS1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -30 500 10 {lab=vss}
N 500 -60 510 -60 {lab=vss}
N 510 -60 510 10 {lab=vss}
N 460 -60 440 -60 {lab=g1}
C {lab_pin.sym} 440 -60 0 0 {name=l29 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 750 -170 0 0 {name=C2n[3:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 750 -200 750 -220 {lab=outn}
N 750 -140 750 -90 {lab=bp2n}
C {lab_wire.sym} 750 -115 0 0 {name=l30 sig_type=std_logic lab=bp2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 -60 0 0 {name=MS2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 750 -30 750 10 {lab=vss}
N 750 -60 760 -60 {lab=vss}
N 760 -60 760 10 {lab=vss}
N 710 -60 690 -60 {lab=g2}
C {lab_pin.sym} 690 -60 0 0 {name=l31 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 1000 -170 0 0 {name=C3n[7:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 1000 -200 1000 -220 {lab=outn}
N 1000 -140 1000 -90 {lab=bp3n}
C {lab_wire.sym} 1000 -115 0 0 {name=l32 sig_type=std_logic lab=bp3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -60 0 0 {name=MS3n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -30 1000 10 {lab=vss}
N 1000 -60 1010 -60 {lab=vss}
N 1010 -60 1010 10 {lab=vss}
N 960 -60 940 -60 {lab=g3}
C {lab_pin.sym} 940 -60 0 0 {name=l33 sig_type=std_logic lab=g3}
C {sg13g2_pr/cap_cmim.sym} 1250 -170 0 0 {name=C4n[15:0] model=cap_cmim w=6.97e-6 l=6.97e-6 m=1 spiceprefix=X}
N 1250 -200 1250 -220 {lab=outn}
N 1250 -140 1250 -90 {lab=bp4n}
C {lab_wire.sym} 1250 -115 0 0 {name=l34 sig_type=std_logic lab=bp4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 -60 0 0 {name=MS4n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1250 -30 1250 10 {lab=vss}
N 1250 -60 1260 -60 {lab=vss}
N 1260 -60 1260 10 {lab=vss}
N 1210 -60 1190 -60 {lab=g4}
C {lab_pin.sym} 1190 -60 0 0 {name=l35 sig_type=std_logic lab=g4}
