v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -400 -30 0 0 {name=p2 lab=ib_in}
C {devices/opin.sym} -400 -60 0 0 {name=p3 lab=ib_fb}
C {devices/opin.sym} -400 -90 0 0 {name=p4 lab=ib_fc}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=ib_cm}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=ib_gm1}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=ib_gm2}
C {devices/opin.sym} -400 -210 0 0 {name=p8 lab=vcref}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP1
L=10
W=3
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=vgp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=vgp}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {triode type, 0.4 V overdrive at 1 uA} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MP2
L=10
W=12
nf=4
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
C {devices/lab_pin.sym} 380 230 0 1 {name=l5 lab=vgn}
C {devices/lab_pin.sym} 340 200 0 0 {name=l6 lab=vgp}
C {devices/lab_pin.sym} 380 170 0 1 {name=l7 lab=vsr}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 lab=vsr}
T {K = 4, four fingers of MP1} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 200 0 0 {name=R1A
L=98
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 720 230 0 1 {name=l10 lab=vr1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11 lab=vss}
T {R1 = 2 RC, sets 1 uA} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 200 0 0 {name=R1B
L=98
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l12 lab=vr1}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l13 lab=vsr}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 lab=vss}
T {R1 = 2 RC, sets 1 uA} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MN1
L=8
W=4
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
C {devices/lab_pin.sym} 1460 170 0 1 {name=l15 lab=vgp}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l16 lab=vgn}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l18 lab=vss}
T {long, matched to MN2} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN2
L=8
W=4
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
C {devices/lab_pin.sym} 1820 170 0 1 {name=l19 lab=vgn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l20 lab=vgn}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l22 lab=vss}
T {long, matched to MN1} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MN3
L=8
W=4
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
C {devices/lab_pin.sym} 20 390 0 1 {name=l23 lab=vcref}
C {devices/lab_pin.sym} -20 420 0 0 {name=l24 lab=vgn}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l26 lab=vss}
T {copies the core current, the VC reference current that the filter's RC draws} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 420 0 0 {name=MO1
L=10
W=3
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
C {devices/lab_pin.sym} 740 450 0 1 {name=l30 lab=ib_in}
C {devices/lab_pin.sym} 700 420 0 0 {name=l31 lab=vgp}
C {devices/lab_pin.sym} 740 390 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 740 420 0 1 {name=l33 lab=vdd}
T {1 uA, copy of MP1} 780 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 420 0 0 {name=MO2
L=10
W=3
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
C {devices/lab_pin.sym} 1100 450 0 1 {name=l34 lab=ib_fb}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l35 lab=vgp}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l37 lab=vdd}
T {1 uA, copy of MP1} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 420 0 0 {name=MO3
L=10
W=3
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
C {devices/lab_pin.sym} 1460 450 0 1 {name=l38 lab=ib_fc}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l39 lab=vgp}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l41 lab=vdd}
T {1 uA, copy of MP1} 1500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 420 0 0 {name=MO4
L=10
W=3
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
C {devices/lab_pin.sym} 1820 450 0 1 {name=l42 lab=ib_cm}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l43 lab=vgp}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l45 lab=vdd}
T {1 uA, copy of MP1} 1860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MO5
L=10
W=3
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l46 lab=ib_gm1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l47 lab=vgp}
C {devices/lab_pin.sym} 20 610 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l49 lab=vdd}
T {1 uA, copy of MP1} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 640 0 0 {name=MO6
L=10
W=3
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
C {devices/lab_pin.sym} 380 670 0 1 {name=l50 lab=ib_gm2}
C {devices/lab_pin.sym} 340 640 0 0 {name=l51 lab=vgp}
C {devices/lab_pin.sym} 380 610 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 380 640 0 1 {name=l53 lab=vdd}
T {1 uA, copy of MP1} 420 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MS1
L=20
W=0.8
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
C {devices/lab_pin.sym} 740 670 0 1 {name=l54 lab=st1}
C {devices/lab_pin.sym} 700 640 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} 740 610 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 740 640 0 1 {name=l57 lab=vdd}
T {weak pull-up, 0.3 uA in three} 780 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 640 0 0 {name=MS2
L=20
W=0.8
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
C {devices/lab_pin.sym} 1100 670 0 1 {name=l58 lab=st2}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l59 lab=pd}
C {devices/lab_pin.sym} 1100 610 0 1 {name=l60 lab=st1}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l61 lab=vdd}
T {weak pull-up} 1140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=MS3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l62 lab=st}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l63 lab=vgn}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l65 lab=vss}
T {outruns the pull-up once running, 4x its 0.42 uA at ss and 1.98 V} 1500 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MS4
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
C {devices/lab_pin.sym} 1820 610 0 1 {name=l66 lab=vgp}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l67 lab=st}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l69 lab=vss}
T {kick from the zero state} 1860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MS5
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
C {devices/lab_pin.sym} 20 830 0 1 {name=l70 lab=st}
C {devices/lab_pin.sym} -20 860 0 0 {name=l71 lab=pd}
C {devices/lab_pin.sym} 20 890 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 20 860 0 1 {name=l73 lab=vss}
T {no kick in power-down} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 860 0 0 {name=MD1
L=0.5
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
C {devices/lab_pin.sym} 380 890 0 1 {name=l74 lab=vgp}
C {devices/lab_pin.sym} 340 860 0 0 {name=l75 lab=pdb}
C {devices/lab_pin.sym} 380 830 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 380 860 0 1 {name=l77 lab=vdd}
T {switch, leakage only} 420 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 860 0 0 {name=MD2
L=0.5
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
C {devices/lab_pin.sym} 740 830 0 1 {name=l78 lab=vgn}
C {devices/lab_pin.sym} 700 860 0 0 {name=l79 lab=pd}
C {devices/lab_pin.sym} 740 890 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 740 860 0 1 {name=l81 lab=vss}
T {switch, leakage only} 780 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 860 0 0 {name=MD3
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
C {devices/lab_pin.sym} 1100 890 0 1 {name=l82 lab=pdb}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l83 lab=pd}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1100 860 0 1 {name=l85 lab=vdd}
T {inverter} 1140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 860 0 0 {name=MD4
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1460 830 0 1 {name=l86 lab=pdb}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l87 lab=pd}
C {devices/lab_pin.sym} 1460 890 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1460 860 0 1 {name=l89 lab=vss}
T {inverter} 1500 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 860 0 0 {name=Cw_vgp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l90 lab=vgp}
C {devices/lab_pin.sym} 1800 890 0 1 {name=l91 lab=vss}
T {wire load estimate} 1860 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1080 0 0 {name=Cw_vgn
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l92 lab=vgn}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l93 lab=vss}
T {wire load estimate} 60 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1080 0 0 {name=Cw_vsr
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 1050 0 1 {name=l94 lab=vsr}
C {devices/lab_pin.sym} 360 1110 0 1 {name=l95 lab=vss}
T {wire load estimate} 420 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1080 0 0 {name=Cw_vcref
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l96 lab=vcref}
C {devices/lab_pin.sym} 720 1110 0 1 {name=l97 lab=vss}
T {wire load estimate} 780 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 1080 0 0 {name=Cw_st
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 1050 0 1 {name=l98 lab=st}
C {devices/lab_pin.sym} 1080 1110 0 1 {name=l99 lab=vss}
T {wire load estimate} 1140 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1080 0 0 {name=MS6
L=20
W=0.8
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
C {devices/lab_pin.sym} 1460 1110 0 1 {name=l100 lab=st}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l101 lab=pd}
C {devices/lab_pin.sym} 1460 1050 0 1 {name=l102 lab=st2}
C {devices/lab_pin.sym} 1460 1080 0 1 {name=l103 lab=vdd}
T {0.8 um, because the 0.42 um and 1 um bins have a negative pclm at ss} 1500 1120 0 0 0.2 0.2 {}
