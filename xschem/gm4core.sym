v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=v1 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=v2 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=v3 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=v4 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=out dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vcref dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=da dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=db dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ga dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=gb dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vbc dir=out}
B 5 -102.5 97.5 -97.5 102.5 {name=vcm dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=vtr dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {v1} -75 -146 0 0 0.15 0.15 {}
T {v2} -75 -126 0 0 0.15 0.15 {}
T {v3} -75 -106 0 0 0.15 0.15 {}
T {v4} -75 -86 0 0 0.15 0.15 {}
T {out} -75 -66 0 0 0.15 0.15 {}
T {vcref} -75 -46 0 0 0.15 0.15 {}
T {ibias} -75 -26 0 0 0.15 0.15 {}
T {da} -75 -6 0 0 0.15 0.15 {}
T {db} -75 14 0 0 0.15 0.15 {}
T {ga} -75 34 0 0 0.15 0.15 {}
T {gb} -75 54 0 0 0.15 0.15 {}
T {vbc} -75 74 0 0 0.15 0.15 {}
T {vcm} -75 94 0 0 0.15 0.15 {}
T {vtr} -75 114 0 0 0.15 0.15 {}
T {vdd} 5 -155 0 0 0.15 0.15 {}
T {vss} 5 145 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
