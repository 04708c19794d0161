v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=v1}
C {devices/ipin.sym} -400 -30 0 0 {name=p2 lab=v2}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=v3}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=v4}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=vcref}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 -210 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MT1A
L=17
W=1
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=t1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=v1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {triode, upper half of L = 34, 252 nS per pair} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MT1B
L=17
W=1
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
C {devices/lab_pin.sym} 380 230 0 1 {name=l5 lab=da}
C {devices/lab_pin.sym} 340 200 0 0 {name=l6 lab=v1}
C {devices/lab_pin.sym} 380 170 0 1 {name=l7 lab=t1}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 lab=vdd}
T {triode, lower half of L = 34, 252 nS per pair} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=MT3A
L=17
W=1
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
C {devices/lab_pin.sym} 740 230 0 1 {name=l9 lab=t3}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=v3}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=vdd}
T {triode, upper half of L = 34, 252 nS per pair} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=MT3B
L=17
W=1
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
C {devices/lab_pin.sym} 1100 230 0 1 {name=l13 lab=da}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l14 lab=v3}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l15 lab=t3}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 lab=vdd}
T {triode, lower half of L = 34, 252 nS per pair} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=MT2A
L=17
W=1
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
C {devices/lab_pin.sym} 1460 230 0 1 {name=l17 lab=t2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l18 lab=v2}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l20 lab=vdd}
T {triode, upper half of L = 34, 252 nS per pair} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MT2B
L=17
W=1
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
C {devices/lab_pin.sym} 1820 230 0 1 {name=l21 lab=db}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l22 lab=v2}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l23 lab=t2}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l24 lab=vdd}
T {triode, lower half of L = 34, 252 nS per pair} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 420 0 0 {name=MT4A
L=17
W=1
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=t4}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 lab=v4}
C {devices/lab_pin.sym} 20 390 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=vdd}
T {triode, upper half of L = 34, 252 nS per pair} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 420 0 0 {name=MT4B
L=17
W=1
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
C {devices/lab_pin.sym} 380 450 0 1 {name=l29 lab=db}
C {devices/lab_pin.sym} 340 420 0 0 {name=l30 lab=v4}
C {devices/lab_pin.sym} 380 390 0 1 {name=l31 lab=t4}
C {devices/lab_pin.sym} 380 420 0 1 {name=l32 lab=vdd}
T {triode, lower half of L = 34, 252 nS per pair} 420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 420 0 0 {name=MPA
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 450 0 1 {name=l33 lab=ma}
C {devices/lab_pin.sym} 700 420 0 0 {name=l34 lab=ga}
C {devices/lab_pin.sym} 740 390 0 1 {name=l35 lab=da}
C {devices/lab_pin.sym} 740 420 0 1 {name=l36 lab=vdd}
T {holding loop pass, small gate load} 780 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 420 0 0 {name=MPB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l38 lab=gb}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l39 lab=db}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l40 lab=vdd}
T {holding loop pass, small gate load} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 420 0 0 {name=MM1
L=20
W=80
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
C {devices/lab_pin.sym} 1460 390 0 1 {name=l41 lab=mx}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l42 lab=ma}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l44 lab=vss}
T {mirror, large area for 0.2% match} 1500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=MM2
L=20
W=80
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
C {devices/lab_pin.sym} 1820 390 0 1 {name=l45 lab=my}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l46 lab=ma}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l48 lab=vss}
T {mirror, large area for 0.2% match} 1860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MM3
L=2
W=20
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
C {devices/lab_pin.sym} 20 610 0 1 {name=l49 lab=ma}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 lab=vcn}
C {devices/lab_pin.sym} 20 670 0 1 {name=l51 lab=mx}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=vss}
T {wide-swing cascode, weak inversion} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MM4
L=2
W=20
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
C {devices/lab_pin.sym} 380 610 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 340 640 0 0 {name=l54 lab=vcn}
C {devices/lab_pin.sym} 380 670 0 1 {name=l55 lab=my}
C {devices/lab_pin.sym} 380 640 0 1 {name=l56 lab=vss}
T {wide-swing cascode, weak inversion} 420 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MB1
L=8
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
C {devices/lab_pin.sym} 740 610 0 1 {name=l57 lab=ibias}
C {devices/lab_pin.sym} 700 640 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 740 670 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 640 0 1 {name=l60 lab=vss}
T {ibias diode, 1 uA} 780 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 640 0 0 {name=MB2
L=16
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
C {devices/lab_pin.sym} 1100 610 0 1 {name=l61 lab=vbc}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l62 lab=ibias}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l64 lab=vss}
T {0.25 uA} 1140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 640 0 0 {name=MB3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l65 lab=vbc}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l66 lab=vbc}
C {devices/lab_pin.sym} 1460 610 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l68 lab=vdd}
T {standard Vt, so the cascode sources sit near vdd - 0.35 V} 1500 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=MB4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l69 lab=vcn}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l70 lab=vbc}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l72 lab=vdd}
T {0.25 uA, copy of MB3} 1860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 860 0 0 {name=MB8
L=16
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
C {devices/lab_pin.sym} 20 830 0 1 {name=l73 lab=vbd}
C {devices/lab_pin.sym} -20 860 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 20 890 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 860 0 1 {name=l76 lab=vss}
T {0.25 uA} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 860 0 0 {name=MB9
L=8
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
C {devices/lab_pin.sym} 380 890 0 1 {name=l77 lab=vbd}
C {devices/lab_pin.sym} 340 860 0 0 {name=l78 lab=vbd}
C {devices/lab_pin.sym} 380 830 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 380 860 0 1 {name=l80 lab=vdd}
T {weak diode, 0.15 V under vbc} 420 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 860 0 0 {name=MB6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 890 0 1 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 700 860 0 0 {name=l82 lab=vbc}
C {devices/lab_pin.sym} 740 830 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 740 860 0 1 {name=l84 lab=vdd}
T {0.25 uA, copy of MB3} 780 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 860 0 0 {name=MB7a
L=20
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
C {devices/lab_pin.sym} 1100 830 0 1 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l86 lab=vcm}
C {devices/lab_pin.sym} 1100 890 0 1 {name=l87 lab=vcmb}
C {devices/lab_pin.sym} 1100 860 0 1 {name=l88 lab=vss}
T {fifth of L = 100, one step above the loop mirror gates} 1140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 860 0 0 {name=MB7b
L=20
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
C {devices/lab_pin.sym} 1460 830 0 1 {name=l89 lab=vcmb}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l90 lab=vcm}
C {devices/lab_pin.sym} 1460 890 0 1 {name=l91 lab=vcmc}
C {devices/lab_pin.sym} 1460 860 0 1 {name=l92 lab=vss}
T {fifth of L = 100, one step above the loop mirror gates} 1500 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=MB7c
L=20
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
C {devices/lab_pin.sym} 1820 830 0 1 {name=l93 lab=vcmc}
C {devices/lab_pin.sym} 1780 860 0 0 {name=l94 lab=vcm}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l95 lab=vcmd}
C {devices/lab_pin.sym} 1820 860 0 1 {name=l96 lab=vss}
T {fifth of L = 100, one step above the loop mirror gates} 1860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MB7d
L=20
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
C {devices/lab_pin.sym} 20 1050 0 1 {name=l97 lab=vcmd}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l98 lab=vcm}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l99 lab=vcme}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l100 lab=vss}
T {fifth of L = 100, one step above the loop mirror gates} 60 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1080 0 0 {name=MB7e
L=20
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
C {devices/lab_pin.sym} 380 1050 0 1 {name=l101 lab=vcme}
C {devices/lab_pin.sym} 340 1080 0 0 {name=l102 lab=vcm}
C {devices/lab_pin.sym} 380 1110 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 380 1080 0 1 {name=l104 lab=vss}
T {fifth of L = 100, one step above the loop mirror gates} 420 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1080 0 0 {name=MB5
L=10
W=1.5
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
C {devices/lab_pin.sym} 740 1050 0 1 {name=l105 lab=vcn}
C {devices/lab_pin.sym} 700 1080 0 0 {name=l106 lab=vcn}
C {devices/lab_pin.sym} 740 1110 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 740 1080 0 1 {name=l108 lab=vss}
T {sets 0.1 V across MM1 and MM2} 780 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1080 0 0 {name=MLAT
L=8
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
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l109 lab=ta}
C {devices/lab_pin.sym} 1060 1080 0 0 {name=l110 lab=ibias}
C {devices/lab_pin.sym} 1100 1110 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1100 1080 0 1 {name=l112 lab=vss}
T {tail, 0.5 uA} 1140 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1080 0 0 {name=MLA1
L=10
W=60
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
C {devices/lab_pin.sym} 1460 1050 0 1 {name=l113 lab=fa1}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l114 lab=vcref}
C {devices/lab_pin.sym} 1460 1110 0 1 {name=l115 lab=ta}
C {devices/lab_pin.sym} 1460 1080 0 1 {name=l116 lab=vss}
T {input near vdd, 600 um2 for 0.2 mV} 1500 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1080 0 0 {name=MLA2
L=10
W=60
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
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l117 lab=fa2}
C {devices/lab_pin.sym} 1780 1080 0 0 {name=l118 lab=da}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l119 lab=ta}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l120 lab=vss}
T {input near vdd, 600 um2 for 0.2 mV} 1860 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=RLA1
L=680
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l122 lab=fa1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l123 lab=vss}
T {700 k top load, matches better than a PMOS source} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1300 0 0 {name=RLA2
L=680
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 360 1330 0 1 {name=l125 lab=fa2}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l126 lab=vss}
T {700 k top load, matches better than a PMOS source} 420 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1300 0 0 {name=MLA3
L=10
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
C {devices/lab_pin.sym} 740 1330 0 1 {name=l127 lab=fa1c}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l128 lab=vbc}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l129 lab=fa1}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l130 lab=vdd}
T {folding cascode} 780 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1300 0 0 {name=MLA4
L=10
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
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l131 lab=fa2c}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l132 lab=vbc}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l133 lab=fa2}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l134 lab=vdd}
T {folding cascode} 1140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1300 0 0 {name=MLA9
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
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l135 lab=ka}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l136 lab=vbd}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l137 lab=fa1c}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l138 lab=vdd}
T {second cascode, equalises the fold drains} 1500 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1300 0 0 {name=MLA10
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
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l139 lab=ga}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l140 lab=vbd}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l141 lab=fa2c}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l142 lab=vdd}
T {second cascode, equalises the fold drains} 1860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=MLA5a
L=20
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
C {devices/lab_pin.sym} 20 1490 0 1 {name=l143 lab=kas}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l144 lab=ka}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l145 lab=kasb}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l146 lab=vss}
T {quarter of L = 80, low gm against the input pair} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1520 0 0 {name=MLA5b
L=20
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
C {devices/lab_pin.sym} 380 1490 0 1 {name=l147 lab=kasb}
C {devices/lab_pin.sym} 340 1520 0 0 {name=l148 lab=ka}
C {devices/lab_pin.sym} 380 1550 0 1 {name=l149 lab=kasc}
C {devices/lab_pin.sym} 380 1520 0 1 {name=l150 lab=vss}
T {quarter of L = 80, low gm against the input pair} 420 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1520 0 0 {name=MLA5c
L=20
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
C {devices/lab_pin.sym} 740 1490 0 1 {name=l151 lab=kasc}
C {devices/lab_pin.sym} 700 1520 0 0 {name=l152 lab=ka}
C {devices/lab_pin.sym} 740 1550 0 1 {name=l153 lab=kasd}
C {devices/lab_pin.sym} 740 1520 0 1 {name=l154 lab=vss}
T {quarter of L = 80, low gm against the input pair} 780 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1520 0 0 {name=MLA5d
L=20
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
C {devices/lab_pin.sym} 1100 1490 0 1 {name=l155 lab=kasd}
C {devices/lab_pin.sym} 1060 1520 0 0 {name=l156 lab=ka}
C {devices/lab_pin.sym} 1100 1550 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1100 1520 0 1 {name=l158 lab=vss}
T {quarter of L = 80, low gm against the input pair} 1140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1520 0 0 {name=MLA6a
L=20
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
C {devices/lab_pin.sym} 1460 1490 0 1 {name=l159 lab=gas}
C {devices/lab_pin.sym} 1420 1520 0 0 {name=l160 lab=ka}
C {devices/lab_pin.sym} 1460 1550 0 1 {name=l161 lab=gasb}
C {devices/lab_pin.sym} 1460 1520 0 1 {name=l162 lab=vss}
T {quarter of L = 80, low gm against the input pair} 1500 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1520 0 0 {name=MLA6b
L=20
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
C {devices/lab_pin.sym} 1820 1490 0 1 {name=l163 lab=gasb}
C {devices/lab_pin.sym} 1780 1520 0 0 {name=l164 lab=ka}
C {devices/lab_pin.sym} 1820 1550 0 1 {name=l165 lab=gasc}
C {devices/lab_pin.sym} 1820 1520 0 1 {name=l166 lab=vss}
T {quarter of L = 80, low gm against the input pair} 1860 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1740 0 0 {name=MLA6c
L=20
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
C {devices/lab_pin.sym} 20 1710 0 1 {name=l167 lab=gasc}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l168 lab=ka}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l169 lab=gasd}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l170 lab=vss}
T {quarter of L = 80, low gm against the input pair} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1740 0 0 {name=MLA6d
L=20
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
C {devices/lab_pin.sym} 380 1710 0 1 {name=l171 lab=gasd}
C {devices/lab_pin.sym} 340 1740 0 0 {name=l172 lab=ka}
C {devices/lab_pin.sym} 380 1770 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 380 1740 0 1 {name=l174 lab=vss}
T {quarter of L = 80, low gm against the input pair} 420 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1740 0 0 {name=MLA7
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1710 0 1 {name=l175 lab=ka}
C {devices/lab_pin.sym} 700 1740 0 0 {name=l176 lab=vcm}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l177 lab=kas}
C {devices/lab_pin.sym} 740 1740 0 1 {name=l178 lab=vss}
T {cascode, equalises the mirror drains} 780 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1740 0 0 {name=MLA8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 1710 0 1 {name=l179 lab=ga}
C {devices/lab_pin.sym} 1060 1740 0 0 {name=l180 lab=vcm}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l181 lab=gas}
C {devices/lab_pin.sym} 1100 1740 0 1 {name=l182 lab=vss}
T {cascode, equalises the mirror drains} 1140 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1740 0 0 {name=CLA model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1710 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1440 1770 0 1 {name=l184 lab=ga}
T {2 pF, dominant pole of the loop} 1500 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1740 0 0 {name=MLBT
L=8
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
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l185 lab=tb}
C {devices/lab_pin.sym} 1780 1740 0 0 {name=l186 lab=ibias}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1820 1740 0 1 {name=l188 lab=vss}
T {tail, 0.5 uA} 1860 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=MLB1
L=10
W=60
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
C {devices/lab_pin.sym} 20 1930 0 1 {name=l189 lab=fb1}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l190 lab=vcref}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l191 lab=tb}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l192 lab=vss}
T {input near vdd, 600 um2 for 0.2 mV} 60 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1960 0 0 {name=MLB2
L=10
W=60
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
C {devices/lab_pin.sym} 380 1930 0 1 {name=l193 lab=fb2}
C {devices/lab_pin.sym} 340 1960 0 0 {name=l194 lab=db}
C {devices/lab_pin.sym} 380 1990 0 1 {name=l195 lab=tb}
C {devices/lab_pin.sym} 380 1960 0 1 {name=l196 lab=vss}
T {input near vdd, 600 um2 for 0.2 mV} 420 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1960 0 0 {name=RLB1
L=680
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 720 1990 0 1 {name=l198 lab=fb1}
C {devices/lab_pin.sym} 700 1960 0 0 {name=l199 lab=vss}
T {700 k top load, matches better than a PMOS source} 780 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1960 0 0 {name=RLB2
L=680
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1930 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1080 1990 0 1 {name=l201 lab=fb2}
C {devices/lab_pin.sym} 1060 1960 0 0 {name=l202 lab=vss}
T {700 k top load, matches better than a PMOS source} 1140 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1960 0 0 {name=MLB3
L=10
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
C {devices/lab_pin.sym} 1460 1990 0 1 {name=l203 lab=fb1c}
C {devices/lab_pin.sym} 1420 1960 0 0 {name=l204 lab=vbc}
C {devices/lab_pin.sym} 1460 1930 0 1 {name=l205 lab=fb1}
C {devices/lab_pin.sym} 1460 1960 0 1 {name=l206 lab=vdd}
T {folding cascode} 1500 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1960 0 0 {name=MLB4
L=10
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
C {devices/lab_pin.sym} 1820 1990 0 1 {name=l207 lab=fb2c}
C {devices/lab_pin.sym} 1780 1960 0 0 {name=l208 lab=vbc}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l209 lab=fb2}
C {devices/lab_pin.sym} 1820 1960 0 1 {name=l210 lab=vdd}
T {folding cascode} 1860 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2180 0 0 {name=MLB9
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
C {devices/lab_pin.sym} 20 2210 0 1 {name=l211 lab=kb}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l212 lab=vbd}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l213 lab=fb1c}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l214 lab=vdd}
T {second cascode, equalises the fold drains} 60 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2180 0 0 {name=MLB10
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
C {devices/lab_pin.sym} 380 2210 0 1 {name=l215 lab=gb}
C {devices/lab_pin.sym} 340 2180 0 0 {name=l216 lab=vbd}
C {devices/lab_pin.sym} 380 2150 0 1 {name=l217 lab=fb2c}
C {devices/lab_pin.sym} 380 2180 0 1 {name=l218 lab=vdd}
T {second cascode, equalises the fold drains} 420 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2180 0 0 {name=MLB5a
L=20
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
C {devices/lab_pin.sym} 740 2150 0 1 {name=l219 lab=kbs}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l220 lab=kb}
C {devices/lab_pin.sym} 740 2210 0 1 {name=l221 lab=kbsb}
C {devices/lab_pin.sym} 740 2180 0 1 {name=l222 lab=vss}
T {quarter of L = 80, low gm against the input pair} 780 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2180 0 0 {name=MLB5b
L=20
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
C {devices/lab_pin.sym} 1100 2150 0 1 {name=l223 lab=kbsb}
C {devices/lab_pin.sym} 1060 2180 0 0 {name=l224 lab=kb}
C {devices/lab_pin.sym} 1100 2210 0 1 {name=l225 lab=kbsc}
C {devices/lab_pin.sym} 1100 2180 0 1 {name=l226 lab=vss}
T {quarter of L = 80, low gm against the input pair} 1140 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2180 0 0 {name=MLB5c
L=20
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
C {devices/lab_pin.sym} 1460 2150 0 1 {name=l227 lab=kbsc}
C {devices/lab_pin.sym} 1420 2180 0 0 {name=l228 lab=kb}
C {devices/lab_pin.sym} 1460 2210 0 1 {name=l229 lab=kbsd}
C {devices/lab_pin.sym} 1460 2180 0 1 {name=l230 lab=vss}
T {quarter of L = 80, low gm against the input pair} 1500 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2180 0 0 {name=MLB5d
L=20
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
C {devices/lab_pin.sym} 1820 2150 0 1 {name=l231 lab=kbsd}
C {devices/lab_pin.sym} 1780 2180 0 0 {name=l232 lab=kb}
C {devices/lab_pin.sym} 1820 2210 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1820 2180 0 1 {name=l234 lab=vss}
T {quarter of L = 80, low gm against the input pair} 1860 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MLB6a
L=20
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
C {devices/lab_pin.sym} 20 2370 0 1 {name=l235 lab=gbs}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l236 lab=kb}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l237 lab=gbsb}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l238 lab=vss}
T {quarter of L = 80, low gm against the input pair} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2400 0 0 {name=MLB6b
L=20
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
C {devices/lab_pin.sym} 380 2370 0 1 {name=l239 lab=gbsb}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l240 lab=kb}
C {devices/lab_pin.sym} 380 2430 0 1 {name=l241 lab=gbsc}
C {devices/lab_pin.sym} 380 2400 0 1 {name=l242 lab=vss}
T {quarter of L = 80, low gm against the input pair} 420 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2400 0 0 {name=MLB6c
L=20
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
C {devices/lab_pin.sym} 740 2370 0 1 {name=l243 lab=gbsc}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l244 lab=kb}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l245 lab=gbsd}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l246 lab=vss}
T {quarter of L = 80, low gm against the input pair} 780 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2400 0 0 {name=MLB6d
L=20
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
C {devices/lab_pin.sym} 1100 2370 0 1 {name=l247 lab=gbsd}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l248 lab=kb}
C {devices/lab_pin.sym} 1100 2430 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1100 2400 0 1 {name=l250 lab=vss}
T {quarter of L = 80, low gm against the input pair} 1140 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2400 0 0 {name=MLB7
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2370 0 1 {name=l251 lab=kb}
C {devices/lab_pin.sym} 1420 2400 0 0 {name=l252 lab=vcm}
C {devices/lab_pin.sym} 1460 2430 0 1 {name=l253 lab=kbs}
C {devices/lab_pin.sym} 1460 2400 0 1 {name=l254 lab=vss}
T {cascode, equalises the mirror drains} 1500 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MLB8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l255 lab=gb}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l256 lab=vcm}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l257 lab=gbs}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l258 lab=vss}
T {cascode, equalises the mirror drains} 1860 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2620 0 0 {name=CLB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l260 lab=gb}
T {2 pF, dominant pole of the loop} 60 2660 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2620 0 0 {name=Cw_da
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 2590 0 1 {name=l261 lab=da}
C {devices/lab_pin.sym} 360 2650 0 1 {name=l262 lab=vss}
T {wire load estimate} 420 2660 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 2620 0 0 {name=Cw_db
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 2590 0 1 {name=l263 lab=db}
C {devices/lab_pin.sym} 720 2650 0 1 {name=l264 lab=vss}
T {wire load estimate} 780 2660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 2620 0 0 {name=Cw_ga
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 2590 0 1 {name=l265 lab=ga}
C {devices/lab_pin.sym} 1080 2650 0 1 {name=l266 lab=vss}
T {wire load estimate} 1140 2660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 2620 0 0 {name=Cw_gb
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 2590 0 1 {name=l267 lab=gb}
C {devices/lab_pin.sym} 1440 2650 0 1 {name=l268 lab=vss}
T {wire load estimate} 1500 2660 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2620 0 0 {name=Cw_ma
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2590 0 1 {name=l269 lab=ma}
C {devices/lab_pin.sym} 1800 2650 0 1 {name=l270 lab=vss}
T {wire load estimate} 1860 2660 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2840 0 0 {name=Cw_out
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2810 0 1 {name=l271 lab=out}
C {devices/lab_pin.sym} 0 2870 0 1 {name=l272 lab=vss}
T {wire load estimate} 60 2880 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 2840 0 0 {name=Cw_vcref
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 2810 0 1 {name=l273 lab=vcref}
C {devices/lab_pin.sym} 360 2870 0 1 {name=l274 lab=vss}
T {wire load estimate} 420 2880 0 0 0.2 0.2 {}
