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
C {devices/iopin.sym} -400 -270 0 0 {name=p10 lab=da}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=db}
C {devices/ipin.sym} -400 -330 0 0 {name=p12 lab=ga}
C {devices/ipin.sym} -400 -360 0 0 {name=p13 lab=gb}
C {devices/opin.sym} -400 -390 0 0 {name=p14 lab=vbc}
C {devices/opin.sym} -400 -420 0 0 {name=p15 lab=vcm}
C {devices/iopin.sym} -400 -450 0 0 {name=p16 lab=vtr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MT1A
L=20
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=vtr}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vtr}
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 200 0 0 {name=MT1B
L=20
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
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 lab=vtr}
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=MT3A
L=20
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
C {devices/lab_pin.sym} 740 170 0 1 {name=l11 lab=vtr}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=vtr}
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=MT3B
L=20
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
C {devices/lab_pin.sym} 1100 200 0 1 {name=l16 lab=vtr}
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=MT2A
L=20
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
C {devices/lab_pin.sym} 1460 170 0 1 {name=l19 lab=vtr}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l20 lab=vtr}
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MT2B
L=20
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
C {devices/lab_pin.sym} 1820 200 0 1 {name=l24 lab=vtr}
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 420 0 0 {name=MT4A
L=20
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
C {devices/lab_pin.sym} 20 390 0 1 {name=l27 lab=vtr}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=vtr}
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 420 0 0 {name=MT4B
L=20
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
C {devices/lab_pin.sym} 380 420 0 1 {name=l32 lab=vtr}
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} 420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 420 0 0 {name=MPA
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 450 0 1 {name=l33 lab=ma}
C {devices/lab_pin.sym} 700 420 0 0 {name=l34 lab=ga}
C {devices/lab_pin.sym} 740 390 0 1 {name=l35 lab=da}
C {devices/lab_pin.sym} 740 420 0 1 {name=l36 lab=vdd}
T {holding loop pass, long so the loop output keeps its margin at half current} 780 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 420 0 0 {name=MPB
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l38 lab=gb}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l39 lab=db}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l40 lab=vdd}
T {holding loop pass, long so the loop output keeps its margin at half current} 1140 460 0 0 0.2 0.2 {}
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
W=40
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
T {wide-swing cascode, wide for a low floor at 85 C} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 640 0 0 {name=MM4
L=2
W=40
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
T {wide-swing cascode, wide for a low floor at 85 C} 420 680 0 0 0.2 0.2 {}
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
W=4.5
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
T {sets about 0.1 V across MM1 and MM2} 780 1120 0 0 0.2 0.2 {}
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
