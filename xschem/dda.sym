v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=a1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=b1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=a2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=b2 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=y dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {a1} -75 -46 0 0 0.15 0.15 {}
T {b1} -75 -26 0 0 0.15 0.15 {}
T {a2} -75 -6 0 0 0.15 0.15 {}
T {b2} -75 14 0 0 0.15 0.15 {}
T {ibias} -75 34 0 0 0.15 0.15 {}
T {y} 60 -6 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
