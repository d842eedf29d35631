v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=outp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=outn dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vcm dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=cmc dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=vbn dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {outp} -75 -36 0 0 0.15 0.15 {}
T {outn} -75 -16 0 0 0.15 0.15 {}
T {vcm} -75 4 0 0 0.15 0.15 {}
T {vbn} -75 24 0 0 0.15 0.15 {}
T {cmc} 75 -6 0 1 0.15 0.15 {}
T {vdd} 4 -96 0 0 0.15 0.15 {}
T {vss} 4 84 0 0 0.15 0.15 {}
