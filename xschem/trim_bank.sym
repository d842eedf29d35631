v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=t0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=t1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=t2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=t3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=t4 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {outp} 75 -26 0 1 0.15 0.15 {}
T {outn} 75 14 0 1 0.15 0.15 {}
T {t0} -75 -46 0 0 0.15 0.15 {}
T {t1} -75 -26 0 0 0.15 0.15 {}
T {t2} -75 -6 0 0 0.15 0.15 {}
T {t3} -75 14 0 0 0.15 0.15 {}
T {t4} -75 34 0 0 0.15 0.15 {}
T {vdd} 4 -76 0 0 0.15 0.15 {}
T {vss} 4 64 0 0 0.15 0.15 {}
