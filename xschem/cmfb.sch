v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback} 40 20 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 100 0 0 {name=p1 lab=sense}
C {devices/opin.sym} 40 130 0 0 {name=p2 lab=vcmfb}
C {devices/ipin.sym} 40 160 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} 40 190 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} 40 220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB0
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1 uA diode} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MB1
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 uA into the tail diode} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MB2
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 230 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 860 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail diode} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MT
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {1 uA tail} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 200 0 0 {name=MI1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l17 sig_type=std_logic lab=other}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l18 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l19 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l20 sig_type=std_logic lab=tail}
T {small gate, the 250 kOhm tap of R2 drives it} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MI2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l21 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l22 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l23 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l24 sig_type=std_logic lab=tail}
T {matches the sense device} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=ML1
L=4
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 390 0 0 {name=l25 sig_type=std_logic lab=other}
C {devices/lab_pin.sym} 180 420 0 0 {name=l26 sig_type=std_logic lab=other}
C {devices/lab_pin.sym} 220 450 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 0 {name=l28 sig_type=std_logic lab=vss}
T {balancing diode} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 420 0 0 {name=ML2
L=4
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 390 0 0 {name=l29 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 500 420 0 0 {name=l30 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 540 450 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 420 0 0 {name=l32 sig_type=std_logic lab=vss}
T {pair and trim current, each sink takes as much} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=MS
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 450 0 0 {name=l33 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 860 390 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 420 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {divider switch, 2 kOhm against 2 MOhm} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 420 0 0 {name=RD0
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 390 0 0 {name=l37 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l38 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l39 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 420 0 0 {name=RD1
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l40 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l41 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l42 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 420 0 0 {name=RD2
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 390 0 0 {name=l43 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l44 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l45 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 640 0 0 {name=RD3
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l46 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 200 670 0 0 {name=l47 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 180 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 230 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 640 0 0 {name=RD4
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 610 0 0 {name=l49 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 520 670 0 0 {name=l50 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 500 640 0 0 {name=l51 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 550 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 640 0 0 {name=RD5
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 610 0 0 {name=l52 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 840 670 0 0 {name=l53 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 820 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 870 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 640 0 0 {name=RD6
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 610 0 0 {name=l55 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1160 670 0 0 {name=l56 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l57 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1190 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 640 0 0 {name=RD7
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l58 sig_type=std_logic lab=d7}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l59 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1510 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 640 0 0 {name=RD8
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 610 0 0 {name=l61 sig_type=std_logic lab=d8}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l62 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l63 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1830 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 860 0 0 {name=RD9
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l64 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 200 890 0 0 {name=l65 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 180 860 0 0 {name=l66 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 230 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 860 0 0 {name=RD10
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 830 0 0 {name=l67 sig_type=std_logic lab=d10}
C {devices/lab_pin.sym} 520 890 0 0 {name=l68 sig_type=std_logic lab=d11}
C {devices/lab_pin.sym} 500 860 0 0 {name=l69 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 550 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 860 0 0 {name=RD11
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 830 0 0 {name=l70 sig_type=std_logic lab=d11}
C {devices/lab_pin.sym} 840 890 0 0 {name=l71 sig_type=std_logic lab=d12}
C {devices/lab_pin.sym} 820 860 0 0 {name=l72 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 870 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 860 0 0 {name=RD12
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l73 sig_type=std_logic lab=d12}
C {devices/lab_pin.sym} 1160 890 0 0 {name=l74 sig_type=std_logic lab=d13}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l75 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1190 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 860 0 0 {name=RD13
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l76 sig_type=std_logic lab=d13}
C {devices/lab_pin.sym} 1480 890 0 0 {name=l77 sig_type=std_logic lab=d14}
C {devices/lab_pin.sym} 1460 860 0 0 {name=l78 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1510 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 860 0 0 {name=RD14
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l79 sig_type=std_logic lab=d14}
C {devices/lab_pin.sym} 1800 890 0 0 {name=l80 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1780 860 0 0 {name=l81 sig_type=std_logic lab=vss}
T {100 kOhm unit, vocm at a quarter of vdd} 1830 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1080 0 0 {name=RD15
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l82 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l83 sig_type=std_logic lab=d16}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l84 sig_type=std_logic lab=vss}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 230 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1080 0 0 {name=RD16
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l85 sig_type=std_logic lab=d16}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l86 sig_type=std_logic lab=d17}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l87 sig_type=std_logic lab=vss}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 550 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1080 0 0 {name=RD17
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1050 0 0 {name=l88 sig_type=std_logic lab=d17}
C {devices/lab_pin.sym} 840 1110 0 0 {name=l89 sig_type=std_logic lab=d18}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l90 sig_type=std_logic lab=vss}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 870 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 1080 0 0 {name=RD18
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 1050 0 0 {name=l91 sig_type=std_logic lab=d18}
C {devices/lab_pin.sym} 1160 1110 0 0 {name=l92 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l93 sig_type=std_logic lab=vss}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 1190 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 1080 0 0 {name=RD19
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l94 sig_type=std_logic lab=d19}
C {devices/lab_pin.sym} 1480 1110 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1080 0 0 {name=l96 sig_type=std_logic lab=vss}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 1510 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1080 0 0 {name=Cw_sense m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1050 0 0 {name=l97 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1800 1110 0 0 {name=l98 sig_type=std_logic lab=vss}
T {wire load estimate} 1830 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=Cw_vcmfb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l99 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire load estimate} 230 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1300 0 0 {name=Cw_vocm m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l101 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l102 sig_type=std_logic lab=vss}
T {wire load estimate} 550 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1300 0 0 {name=Cw_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l103 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l104 sig_type=std_logic lab=vss}
T {wire load estimate} 870 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MJT
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l106 lab=pbias}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l107 lab=tj}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l108 lab=vdd}
T {about 150 nA tail: the start-up slew of the trim, with its gm held by RJ1 and RJ2} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1560 0 0 {name=MJ1
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l109 lab=sj1}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l110 lab=sense}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l111 lab=kj}
C {devices/lab_pin.sym} 380 1560 0 1 {name=l112 lab=tj}
T {small gate on the R2 tap} 420 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1560 0 0 {name=MJ2
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l113 lab=sj2}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l114 lab=vocm}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l115 lab=vi}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l116 lab=tj}
T {matches MJ1} 780 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1560 0 0 {name=MK1
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l117 lab=kj}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l118 lab=kj}
C {devices/lab_pin.sym} 1100 1590 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1100 1560 0 1 {name=l120 lab=vss}
T {mirror diode} 1140 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1560 0 0 {name=MK2
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l121 lab=vi}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l122 lab=kj}
C {devices/lab_pin.sym} 1460 1590 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1460 1560 0 1 {name=l124 lab=vss}
T {mirror output} 1500 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1560 0 0 {name=CI model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l125 lab=vi}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l126 lab=vss}
T {3 pF} 1860 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1780 0 0 {name=MNI
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l127 lab=pinj}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l128 lab=vi}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l129 lab=sni}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l130 lab=vss}
T {trim current, lvt for headroom under the trim amplifier at ff} 60 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1780 0 0 {name=MPD
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1750 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 340 1780 0 0 {name=l132 lab=pinj}
C {devices/lab_pin.sym} 380 1810 0 1 {name=l133 lab=pinj}
C {devices/lab_pin.sym} 380 1780 0 1 {name=l134 lab=vdd}
T {trim mirror diode} 420 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1780 0 0 {name=MPI
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1750 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 700 1780 0 0 {name=l136 lab=pinj}
C {devices/lab_pin.sym} 740 1810 0 1 {name=l137 lab=vcmfb}
C {devices/lab_pin.sym} 740 1780 0 1 {name=l138 lab=vdd}
T {adds twice the trim current to the sink diode} 780 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1780 0 0 {name=MP
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1750 0 1 {name=l139 lab=vi}
C {devices/lab_pin.sym} 1060 1780 0 0 {name=l140 lab=pd}
C {devices/lab_pin.sym} 1100 1810 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1100 1780 0 1 {name=l142 lab=vss}
T {clears the trim in power-down} 1140 1820 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1780 0 0 {name=Cw_vi
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 1750 0 1 {name=l143 lab=vi}
C {devices/lab_pin.sym} 1440 1810 0 1 {name=l144 lab=vss}
T {wire load estimate} 1500 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1780 0 0 {name=RNI
L=133.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1750 0 1 {name=l145 lab=sni}
C {devices/lab_pin.sym} 1800 1810 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1780 1780 0 0 {name=l147 lab=vss}
T {150 kOhm, bounds the trim gain as its current grows} 1860 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2000 0 0 {name=RS1
L=133.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l148 lab=tail}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l149 lab=s1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l150 lab=vss}
T {150 kOhm, the common-mode loop then crosses well under the feedback buffer} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2000 0 0 {name=RS2
L=133.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1970 0 1 {name=l151 lab=tail}
C {devices/lab_pin.sym} 360 2030 0 1 {name=l152 lab=s2}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l153 lab=vss}
T {matches RS1} 420 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2240 0 0 {name=RJ1
L=888
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l901 lab=tj}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l902 lab=sj1}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l903 lab=vss}
T {about 1 MOhm, keeps the trim gm of a 50 nA tail while the tail slews three times faster} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2240 0 0 {name=RJ2
L=888
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 2210 0 1 {name=l904 lab=tj}
C {devices/lab_pin.sym} 360 2270 0 1 {name=l905 lab=sj2}
C {devices/lab_pin.sym} 340 2240 0 0 {name=l906 lab=vss}
T {matches RJ1} 420 2280 0 0 0.2 0.2 {}
