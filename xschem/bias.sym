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
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 -100 0 -80 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=pdb dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {vbn} 75 -16 0 1 0.15 0.15 {}
T {vbp} 75 4 0 1 0.15 0.15 {}
T {pdb} 75 24 0 1 0.15 0.15 {}
T {pd} -75 -6 0 0 0.15 0.15 {}
T {vdd} 4 -76 0 0 0.15 0.15 {}
T {vss} 4 64 0 0 0.15 0.15 {}
