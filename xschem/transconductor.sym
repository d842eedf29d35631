v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=outp dir=out}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=cmc dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
T {inp} -75 -46 0 0 0.15 0.15 {}
T {inn} -75 -26 0 0 0.15 0.15 {}
T {cmc} -75 -6 0 0 0.15 0.15 {}
T {vbn} -75 14 0 0 0.15 0.15 {}
T {vbp} -75 34 0 0 0.15 0.15 {}
T {outp} 75 -16 0 1 0.15 0.15 {}
T {outn} 75 4 0 1 0.15 0.15 {}
T {vdd} 4 -116 0 0 0.15 0.15 {}
T {vss} 4 104 0 0 0.15 0.15 {}
