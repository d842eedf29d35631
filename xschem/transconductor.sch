v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source-degenerated transconductor} -1300 -780 0 0 0.5 0.5 {}
T {The input transconductors G1 and G3 (transconductor_in) are this sheet netlisted by the Makefile
with the R_s segments 1.0 um wide, against 0.97 um here. Their 3% more G offsets the node's residual conductance, so the
passband gain stays near 0 dB} -1300 -730 0 0 0.2 0.2 {}
T {MF1, MF2 fixed loads, 15 vbp unit fingers each.
The 9 um x 4 um unit runs at gm/Id about 8.7,
0.78 of the first design's, for noise} -1260 -700 0 0 0.2 0.2 {}
T {MC1, MC2 controlled loads, 0.38 of the cmfb diode,
the share that tails less fixed loads and MQ leave} -1260 -500 0 0 0.2 0.2 {}
T {MK1, MK2 cascodes lift the node resistance.
A low density keeps Vdsat near 140 mV at ff, and
L 0.5 um keeps their gate on the pair's drains
four times smaller than at 1 um, for phase} -1260 -450 0 0 0.2 0.2 {}
T {M1, M2 input pair, gm about 1.5 mS.
L 0.2 um raises Vth and so Vgs, which gives the cascode
its headroom above the pair. 8 um2 for offset} -1260 -340 0 0 0.2 0.2 {}
T {MT1, MT2 split tails, 20 vbn unit fingers each.
The 4 um x 4 um unit runs at gm/Id about 11, for noise} -1260 -10 0 0 0.2 0.2 {}
T {MQ one vbp unit, 4.2 uA
for the cascode bias} 140 -600 0 0 0.2 0.2 {}
T {MD at the cascode's density, but L 0.25 um against
MK's 0.5 um: the Vth step adds about 70 mV to M1's Vds,
more when cold, where HD3 needs it, less when hot,
where MK needs it} 140 -370 0 0 0.2 0.2 {}
T {RQ lifts MD's source about 50 mV above sm. With MD's
step it sets M1's Vds near its Vdsat. vcas follows
the input common mode and process} 140 -280 0 0 0.2 0.2 {}
T {RS1 to RS20 make R_s, 4.4 kOhm in 20 short segments. Their contacts give R_s
a negative temperature slope, which offsets the rising node conductance.
sm is the midpoint of R_s. The chain is typed out by rs_chain.py} -400 -50 0 0 0.2 0.2 {}
T {v(outp) - v(outn) rises with v(inp) - v(inn).
Tails, fixed loads and MQ take their current density from the bias cell, the controlled loads from the cmfb diode.} -1260 170 0 0 0.2 0.2 {}
C {ipin.sym} -1300 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} -1300 -240 0 0 {name=p2 lab=inn}
C {opin.sym} 1300 -440 0 0 {name=p3 lab=outp}
C {opin.sym} 1300 -480 0 0 {name=p4 lab=outn}
C {ipin.sym} -1300 -520 0 0 {name=p5 lab=cmc}
C {ipin.sym} -1300 40 0 0 {name=p6 lab=vbn}
C {ipin.sym} -1300 -560 0 0 {name=p7 lab=vbp}
C {iopin.sym} -1300 -640 0 1 {name=p8 lab=vdd}
C {iopin.sym} -1300 130 0 1 {name=p9 lab=vss}
N -1300 -640 1300 -640 {lab=vdd}
N -1300 130 1300 130 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -560 0 0 {name=MF1 l=4u w=135u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -560 0 0 {name=MC1 l=2u w=29.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -560 0 1 {name=MC2 l=2u w=29.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -560 0 1 {name=MF2 l=4u w=135u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
N -840 -590 -840 -640 {lab=vdd}
N -540 -590 -540 -640 {lab=vdd}
N 540 -590 540 -640 {lab=vdd}
N 840 -590 840 -640 {lab=vdd}
N -840 -560 -830 -560 {lab=vdd}
N -830 -560 -830 -640 {lab=vdd}
N -540 -560 -530 -560 {lab=vdd}
N -530 -560 -530 -640 {lab=vdd}
N 540 -560 530 -560 {lab=vdd}
N 530 -560 530 -640 {lab=vdd}
N 840 -560 830 -560 {lab=vdd}
N 830 -560 830 -640 {lab=vdd}
N -1300 -560 -880 -560 {lab=vbp}
N -580 -560 -600 -560 {lab=cmc}
C {lab_pin.sym} -600 -560 0 0 {name=l1 sig_type=std_logic lab=cmc}
N 580 -560 600 -560 {lab=cmc}
C {lab_pin.sym} 600 -560 0 1 {name=l2 sig_type=std_logic lab=cmc}
N 880 -560 900 -560 {lab=vbp}
C {lab_pin.sym} 900 -560 0 1 {name=l3 sig_type=std_logic lab=vbp}
N -840 -530 -840 -500 {lab=outn}
N -540 -530 -540 -500 {lab=outn}
N -540 -500 -840 -500 {lab=outn}
N -840 -500 -840 -470 {lab=outn}
N -840 -470 -840 -430 {lab=outn}
N -840 -470 -900 -470 {lab=outn}
C {lab_pin.sym} -900 -470 0 0 {name=l4 sig_type=std_logic lab=outn}
N 840 -530 840 -500 {lab=outp}
N 540 -530 540 -500 {lab=outp}
N 540 -500 840 -500 {lab=outp}
N 840 -500 840 -470 {lab=outp}
N 840 -470 840 -430 {lab=outp}
N 840 -470 900 -470 {lab=outp}
C {lab_pin.sym} 900 -470 0 1 {name=l5 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 -400 0 1 {name=MK1 l=0.5u w=144u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -400 0 0 {name=MK2 l=0.5u w=144u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N -840 -400 -850 -400 {lab=vss}
N -850 -400 -850 -350 {lab=vss}
C {lab_pin.sym} -850 -350 0 0 {name=l6 sig_type=std_logic lab=vss}
N 840 -400 850 -400 {lab=vss}
N 850 -400 850 -350 {lab=vss}
C {lab_pin.sym} 850 -350 0 1 {name=l7 sig_type=std_logic lab=vss}
N -800 -400 0 -400 {lab=vcas}
N 0 -400 800 -400 {lab=vcas}
C {lab_wire.sym} -400 -400 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {lab_wire.sym} 400 -400 0 0 {name=l9 sig_type=std_logic lab=vcas}
N -840 -370 -840 -310 {lab=dn}
C {lab_wire.sym} -840 -320 0 0 {name=l10 sig_type=std_logic lab=dn}
N 840 -370 840 -310 {lab=dp}
C {lab_wire.sym} 840 -320 0 1 {name=l11 sig_type=std_logic lab=dp}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -280 0 0 {name=M1 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -280 0 1 {name=M2 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1300 -280 -880 -280 {lab=inp}
N 880 -280 900 -280 {lab=inn}
C {lab_pin.sym} 900 -280 0 1 {name=l12 sig_type=std_logic lab=inn}
N -840 -280 -830 -280 {lab=vss}
N -830 -280 -830 -225 {lab=vss}
C {lab_pin.sym} -830 -225 0 1 {name=l13 sig_type=std_logic lab=vss}
N 840 -280 830 -280 {lab=vss}
N 830 -280 830 -225 {lab=vss}
C {lab_pin.sym} 830 -225 0 0 {name=l14 sig_type=std_logic lab=vss}
N -840 -250 -840 -100 {lab=sp}
N -840 -100 -840 10 {lab=sp}
N -840 -100 -790 -100 {lab=sp}
C {lab_wire.sym} -840 -50 0 0 {name=l15 sig_type=std_logic lab=sp}
N 840 -250 840 -100 {lab=sn}
N 840 -100 840 10 {lab=sn}
N 790 -100 840 -100 {lab=sn}
C {lab_wire.sym} 840 -50 0 1 {name=l16 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 40 0 0 {name=MT1 l=4u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 40 0 1 {name=MT2 l=4u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1300 40 -880 40 {lab=vbn}
N 880 40 900 40 {lab=vbn}
C {lab_pin.sym} 900 40 0 1 {name=l17 sig_type=std_logic lab=vbn}
N -840 70 -840 130 {lab=vss}
N 840 70 840 130 {lab=vss}
N -840 40 -830 40 {lab=vss}
N -830 40 -830 130 {lab=vss}
N 840 40 830 40 {lab=vss}
N 830 40 830 130 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -560 0 0 {name=MQ l=4u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -590 0 -640 {lab=vdd}
N 0 -560 10 -560 {lab=vdd}
N 10 -560 10 -640 {lab=vdd}
N -40 -560 -60 -560 {lab=vbp}
C {lab_pin.sym} -60 -560 0 0 {name=l18 sig_type=std_logic lab=vbp}
N 0 -530 0 -400 {lab=vcas}
N 0 -400 0 -380 {lab=vcas}
N 0 -380 0 -360 {lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -330 0 0 {name=MD l=0.25u w=3.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 -330 -40 -380 {lab=vcas}
N -40 -380 0 -380 {lab=vcas}
N 0 -330 40 -330 {lab=vss}
C {lab_pin.sym} 40 -330 0 1 {name=l19 sig_type=std_logic lab=vss}
N 0 -300 0 -280 {lab=dq}
C {lab_wire.sym} 0 -290 0 0 {name=l20 sig_type=std_logic lab=dq}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=RQ w=0.8u l=31u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
N 0 -220 0 -100 {lab=sm}
C {lab_wire.sym} 0 -200 0 0 {name=l21 sig_type=std_logic lab=sm}
C {sg13g2_pr/rppd.sym} -760 -100 3 0 {name=RS1 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -680 -100 3 0 {name=RS2 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -600 -100 3 0 {name=RS3 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -520 -100 3 0 {name=RS4 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -440 -100 3 0 {name=RS5 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -360 -100 3 0 {name=RS6 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -280 -100 3 0 {name=RS7 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -200 -100 3 0 {name=RS8 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -120 -100 3 0 {name=RS9 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} -40 -100 3 0 {name=RS10 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 40 -100 3 0 {name=RS11 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 120 -100 3 0 {name=RS12 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 200 -100 3 0 {name=RS13 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 280 -100 3 0 {name=RS14 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 360 -100 3 0 {name=RS15 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 440 -100 3 0 {name=RS16 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 520 -100 3 0 {name=RS17 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 600 -100 3 0 {name=RS18 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 680 -100 3 0 {name=RS19 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
C {sg13g2_pr/rppd.sym} 760 -100 3 0 {name=RS20 w=0.97u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0.01}
N -730 -100 -710 -100 {lab=r2}
C {lab_wire.sym} -720 -100 3 0 {name=lr2 sig_type=std_logic lab=r2}
N -650 -100 -630 -100 {lab=r3}
C {lab_wire.sym} -640 -100 3 0 {name=lr3 sig_type=std_logic lab=r3}
N -570 -100 -550 -100 {lab=r4}
C {lab_wire.sym} -560 -100 3 0 {name=lr4 sig_type=std_logic lab=r4}
N -490 -100 -470 -100 {lab=r5}
C {lab_wire.sym} -480 -100 3 0 {name=lr5 sig_type=std_logic lab=r5}
N -410 -100 -390 -100 {lab=r6}
C {lab_wire.sym} -400 -100 3 0 {name=lr6 sig_type=std_logic lab=r6}
N -330 -100 -310 -100 {lab=r7}
C {lab_wire.sym} -320 -100 3 0 {name=lr7 sig_type=std_logic lab=r7}
N -250 -100 -230 -100 {lab=r8}
C {lab_wire.sym} -240 -100 3 0 {name=lr8 sig_type=std_logic lab=r8}
N -170 -100 -150 -100 {lab=r9}
C {lab_wire.sym} -160 -100 3 0 {name=lr9 sig_type=std_logic lab=r9}
N -90 -100 -70 -100 {lab=r10}
C {lab_wire.sym} -80 -100 3 0 {name=lr10 sig_type=std_logic lab=r10}
N -10 -100 0 -100 {lab=sm}
N 0 -100 10 -100 {lab=sm}
N 70 -100 90 -100 {lab=r12}
C {lab_wire.sym} 80 -100 3 0 {name=lr12 sig_type=std_logic lab=r12}
N 150 -100 170 -100 {lab=r13}
C {lab_wire.sym} 160 -100 3 0 {name=lr13 sig_type=std_logic lab=r13}
N 230 -100 250 -100 {lab=r14}
C {lab_wire.sym} 240 -100 3 0 {name=lr14 sig_type=std_logic lab=r14}
N 310 -100 330 -100 {lab=r15}
C {lab_wire.sym} 320 -100 3 0 {name=lr15 sig_type=std_logic lab=r15}
N 390 -100 410 -100 {lab=r16}
C {lab_wire.sym} 400 -100 3 0 {name=lr16 sig_type=std_logic lab=r16}
N 470 -100 490 -100 {lab=r17}
C {lab_wire.sym} 480 -100 3 0 {name=lr17 sig_type=std_logic lab=r17}
N 550 -100 570 -100 {lab=r18}
C {lab_wire.sym} 560 -100 3 0 {name=lr18 sig_type=std_logic lab=r18}
N 630 -100 650 -100 {lab=r19}
C {lab_wire.sym} 640 -100 3 0 {name=lr19 sig_type=std_logic lab=r19}
N 710 -100 730 -100 {lab=r20}
C {lab_wire.sym} 720 -100 3 0 {name=lr20 sig_type=std_logic lab=r20}
