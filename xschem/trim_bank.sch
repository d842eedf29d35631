v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim bank, p side above, n side below. A bit high switches its capacitors in, so code 31 is the largest capacitance} -200 -140 0 0 0.3 0.3 {}
T {C_f 1.25 pF: with the node parasitics, code 0 at slow and code 31 at fast land 5% or more beyond 10 MHz} -60 -110 0 0 0.2 0.2 {}
T {Unit 5.14 um square, 40.5 fF at 1.5 fF/um2 and 0.04 fF/um. Bit k is 2^k whole units} 160 -80 0 0 0.2 0.2 {}
T {Switches 0.5 um a unit: about 1.3 kOhm a unit (1.6 kOhm at slow), pole near 3.7 GHz} 160 180 0 0 0.2 0.2 {}
T {Off, 0.39 fF a unit in series: code 0 carries 12 fF more than C_f} 160 205 0 0 0.2 0.2 {}
T {Minimum size, the bits are static} 160 1000 0 0 0.2 0.2 {}
T {Top-plate bus across the array} 1280 -20 0 0 0.2 0.2 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -160 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -140 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=t4}
C {iopin.sym} -400 -100 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFp model=cap_cmim w=28.81e-6 l=28.81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0p model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=bp0p}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1p[1:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=bp1p}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2p[3:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=bp2p}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3p[7:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=bp3p}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C4p[15:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=bp4p}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 120 0 0 {name=MS0p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 90 0 0 {name=l13 sig_type=std_logic lab=bp0p}
C {lab_pin.sym} 160 120 0 0 {name=l14 sig_type=std_logic lab=g0}
C {lab_pin.sym} 200 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 120 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 120 0 0 {name=MS1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l17 sig_type=std_logic lab=bp1p}
C {lab_pin.sym} 360 120 0 0 {name=l18 sig_type=std_logic lab=g1}
C {lab_pin.sym} 400 150 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 120 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 120 0 0 {name=MS2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=l21 sig_type=std_logic lab=bp2p}
C {lab_pin.sym} 560 120 0 0 {name=l22 sig_type=std_logic lab=g2}
C {lab_pin.sym} 600 150 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 120 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=MS3p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l25 sig_type=std_logic lab=bp3p}
C {lab_pin.sym} 760 120 0 0 {name=l26 sig_type=std_logic lab=g3}
C {lab_pin.sym} 800 150 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 120 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 120 0 0 {name=MS4p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 90 0 0 {name=l29 sig_type=std_logic lab=bp4p}
C {lab_pin.sym} 960 120 0 0 {name=l30 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1000 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 120 2 0 {name=l32 sig_type=std_logic lab=vss}
C {capa.sym} 1250 0 0 0 {name=Cw_outp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 -30 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1250 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CFn model=cap_cmim w=28.81e-6 l=28.81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 430 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C0n model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 430 0 0 {name=l44 sig_type=std_logic lab=bp0n}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1n[1:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 430 0 0 {name=l46 sig_type=std_logic lab=bp1n}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2n[3:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 430 0 0 {name=l48 sig_type=std_logic lab=bp2n}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C3n[7:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 430 0 0 {name=l50 sig_type=std_logic lab=bp3n}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=C4n[15:0] model=cap_cmim w=5.14e-6 l=5.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 430 0 0 {name=l52 sig_type=std_logic lab=bp4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 520 0 0 {name=MS0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 490 0 0 {name=l53 sig_type=std_logic lab=bp0n}
C {lab_pin.sym} 160 520 0 0 {name=l54 sig_type=std_logic lab=g0}
C {lab_pin.sym} 200 550 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 520 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 520 0 0 {name=MS1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l57 sig_type=std_logic lab=bp1n}
C {lab_pin.sym} 360 520 0 0 {name=l58 sig_type=std_logic lab=g1}
C {lab_pin.sym} 400 550 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 520 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=MS2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l61 sig_type=std_logic lab=bp2n}
C {lab_pin.sym} 560 520 0 0 {name=l62 sig_type=std_logic lab=g2}
C {lab_pin.sym} 600 550 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 520 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MS3n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l65 sig_type=std_logic lab=bp3n}
C {lab_pin.sym} 760 520 0 0 {name=l66 sig_type=std_logic lab=g3}
C {lab_pin.sym} 800 550 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 520 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 520 0 0 {name=MS4n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l69 sig_type=std_logic lab=bp4n}
C {lab_pin.sym} 960 520 0 0 {name=l70 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1000 550 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 520 2 0 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} 1250 400 0 0 {name=Cw_outn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 370 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1250 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 850 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 820 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 850 0 0 {name=l101 sig_type=std_logic lab=t0}
C {lab_pin.sym} 200 880 0 0 {name=l102 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 200 850 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 950 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 920 0 0 {name=l104 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 160 950 0 0 {name=l105 sig_type=std_logic lab=t0}
C {lab_pin.sym} 200 980 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 950 2 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 850 0 0 {name=MBP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 820 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 850 0 0 {name=l301 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 300 880 0 0 {name=l302 sig_type=std_logic lab=g0}
C {lab_pin.sym} 300 850 2 0 {name=l303 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 950 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 920 0 0 {name=l304 sig_type=std_logic lab=g0}
C {lab_pin.sym} 260 950 0 0 {name=l305 sig_type=std_logic lab=t0b}
C {lab_pin.sym} 300 980 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 950 2 0 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 850 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 850 0 0 {name=l111 sig_type=std_logic lab=t1}
C {lab_pin.sym} 400 880 0 0 {name=l112 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 400 850 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 950 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 920 0 0 {name=l114 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 360 950 0 0 {name=l115 sig_type=std_logic lab=t1}
C {lab_pin.sym} 400 980 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 950 2 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 850 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 820 0 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 850 0 0 {name=l311 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 500 880 0 0 {name=l312 sig_type=std_logic lab=g1}
C {lab_pin.sym} 500 850 2 0 {name=l313 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 950 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 920 0 0 {name=l314 sig_type=std_logic lab=g1}
C {lab_pin.sym} 460 950 0 0 {name=l315 sig_type=std_logic lab=t1b}
C {lab_pin.sym} 500 980 0 0 {name=l316 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 950 2 0 {name=l317 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 850 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 820 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 850 0 0 {name=l121 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 880 0 0 {name=l122 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 600 850 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 950 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 920 0 0 {name=l124 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 560 950 0 0 {name=l125 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 980 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 950 2 0 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 850 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 850 0 0 {name=l321 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 700 880 0 0 {name=l322 sig_type=std_logic lab=g2}
C {lab_pin.sym} 700 850 2 0 {name=l323 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 950 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 920 0 0 {name=l324 sig_type=std_logic lab=g2}
C {lab_pin.sym} 660 950 0 0 {name=l325 sig_type=std_logic lab=t2b}
C {lab_pin.sym} 700 980 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 950 2 0 {name=l327 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 850 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 820 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 850 0 0 {name=l131 sig_type=std_logic lab=t3}
C {lab_pin.sym} 800 880 0 0 {name=l132 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 800 850 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 950 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 920 0 0 {name=l134 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 760 950 0 0 {name=l135 sig_type=std_logic lab=t3}
C {lab_pin.sym} 800 980 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 950 2 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 850 0 0 {name=MBP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 820 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 850 0 0 {name=l331 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 900 880 0 0 {name=l332 sig_type=std_logic lab=g3}
C {lab_pin.sym} 900 850 2 0 {name=l333 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 950 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 920 0 0 {name=l334 sig_type=std_logic lab=g3}
C {lab_pin.sym} 860 950 0 0 {name=l335 sig_type=std_logic lab=t3b}
C {lab_pin.sym} 900 980 0 0 {name=l336 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 950 2 0 {name=l337 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 850 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 820 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 850 0 0 {name=l141 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1000 880 0 0 {name=l142 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 1000 850 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 950 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 920 0 0 {name=l144 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 960 950 0 0 {name=l145 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1000 980 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 950 2 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 850 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 820 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 850 0 0 {name=l341 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 1100 880 0 0 {name=l342 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1100 850 2 0 {name=l343 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 950 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 920 0 0 {name=l344 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1060 950 0 0 {name=l345 sig_type=std_logic lab=t4b}
C {lab_pin.sym} 1100 980 0 0 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 950 2 0 {name=l347 sig_type=std_logic lab=vss}
