v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductor} -400 -340 0 0 0.4 0.4 {}
T {Typed out by xschem/generate.py from its device table} -400 -305 0 0 0.2 0.2 {}
C {ipin.sym} -400 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=cmc}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MF1 l=2u w=81.6u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -230 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {Fixed load, 3.4 vbp references: 3/4 of the tail, plus the tails' higher Vds and the cross-coupled pair. Vdsat 0.22 V at ff, 164 um2 for offset} 90 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MC1 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -80 0 1 {name=l6 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 -110 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -80 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {Controlled load, half a cmfb diode, 1/4 of the load. L 1 um keeps the cmc pole near 100 MHz} 90 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MF2 l=2u w=81.6u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 -200 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -230 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -80 0 0 {name=MC2 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -50 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 -80 0 1 {name=l14 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 720 -110 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -80 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.5u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 60 0 1 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 90 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Input pair, gm 1.0 mS at 59 uA (gm/Id 18). 15 um2 for offset, L 0.5 um for the parasitic C} 90 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M2 l=0.5u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 60 0 1 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 90 0 0 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 350 100 0 0 {name=RS w=1u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 70 0 0 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 350 130 0 0 {name=l26 sig_type=std_logic lab=sn}
T {R_s 8.3 kOhm: T = gm R_s / 2 = 4.3, G = 195 uS at tt} 440 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT1 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 200 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Tail, 4 bias references. W/L 50 for Vdsat 0.13 V, 200 um2 for offset} 90 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MT2 l=2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l31 sig_type=std_logic lab=sn}
C {lab_pin.sym} 680 200 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MX1 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 340 0 1 {name=l36 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 370 0 0 {name=l37 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 340 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Cross-coupled pair, a negative conductance that cancels most of the output conductance, so the integrator gain is 44 or more in magnitude} 90 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MX2 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 340 0 1 {name=l40 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 370 0 0 {name=l41 sig_type=std_logic lab=sx}
C {lab_pin.sym} 720 340 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 460 0 0 {name=MXT l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 430 0 0 {name=l43 sig_type=std_logic lab=sx}
C {lab_pin.sym} 330 460 0 1 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 370 490 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 460 0 0 {name=l46 sig_type=std_logic lab=vss}
T {2.8 uA at tt, 1.6 uA at slow. It mirrors vbn in weak inversion from a wider finger, so it does not keep the 8.4/25 ratio. The narrow pair sits in moderate inversion and stays linear for 200 mVpp, where a wide weak-inversion pair gave HD3 of -39.6 dBc} 440 430 0 0 0.15 0.15 {}
T {Source-degenerated transconductor. v(outp)-v(outn) rises with v(inp)-v(inn)} -400 520 0 0 0.2 0.2 {}
T {Tails and fixed loads take their density from the bias cell, the controlled loads theirs from the cmfb diode} -400 550 0 0 0.2 0.2 {}
