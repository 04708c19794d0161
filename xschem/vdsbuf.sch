v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Holding buffer} -1000 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1000 240 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 640 240 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1500 580 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -1000 380 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -1000 460 0 0 {name=p5 lab=vbc}
C {devices/ipin.sym} -1000 600 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -1000 0 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 1160 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 380 0 0 {name=MT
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
T {tail, 0.5 uA} 20 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 240 0 0 {name=M1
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
T {input near vdd, 600 um2 for 0.2 mV} -210 290 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 240 0 1 {name=M2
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
T {input near vdd, 600 um2 for 0.2 mV} 210 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -160 100 0 1 {name=R1
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {930 k top load, matches better than a PMOS source} -190 70 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 100 0 0 {name=R2
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {930 k top load, matches better than a PMOS source} 190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 520 0 1 {name=M3
L=20
W=16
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
T {folding cascode, 320 um2 so its Vt error through R stays near 0.05 mV} -610 515 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 520 0 0 {name=M4
L=20
W=16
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
T {folding cascode, 320 um2 so its Vt error through R stays near 0.05 mV} 610 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 760 0 1 {name=M5a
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} -610 755 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 860 0 1 {name=M5b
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} -610 855 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 960 0 1 {name=M5c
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} -610 955 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 1060 0 1 {name=M5d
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} -610 1055 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 760 0 0 {name=M6a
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 610 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 860 0 0 {name=M6b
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 610 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=M6c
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 610 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1060 0 0 {name=M6d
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
model=nfet_01v8
spiceprefix=X
}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 610 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 640 0 1 {name=M7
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
T {cascode, equalises the mirror drains} -610 635 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=M8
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
T {cascode, equalises the mirror drains} 610 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 500 0 0 {name=C1 model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
T {6.3 pF, dominant pole of the loop, 55 deg at ff} 1290 500 0 0 0.2 0.2 {}
N -160 70 -160 0 {}
N 160 70 160 0 {}
N -160 130 -160 160 {}
N -160 160 -160 210 {}
N 160 130 160 160 {}
N 160 160 160 210 {}
N -160 270 -160 300 {}
N -160 300 0 300 {}
N 0 300 160 300 {}
N 160 300 160 270 {}
N 0 300 0 350 {}
N -140 100 -140 240 {}
N -160 240 -140 240 {}
N -140 240 -140 440 {}
N -140 440 0 440 {}
N 140 100 140 240 {}
N 160 240 140 240 {}
N 140 240 140 460 {}
N 140 460 20 460 {}
N 20 460 0 460 {}
N 0 410 0 440 {}
N 0 440 0 460 {}
N 0 460 0 1160 {}
N 0 380 20 380 {}
N 20 380 20 460 {}
N -160 160 -500 160 {}
N -500 160 -500 490 {}
N -500 550 -500 610 {}
N -500 670 -500 730 {}
N -500 790 -500 830 {}
N -500 890 -500 930 {}
N -500 990 -500 1030 {}
N -500 1090 -500 1160 {}
N -500 520 -520 520 {}
N -520 520 -520 0 {}
N -500 640 -520 640 {}
N -500 760 -520 760 {}
N -520 640 -520 760 {}
N -500 860 -520 860 {}
N -520 760 -520 860 {}
N -500 960 -520 960 {}
N -520 860 -520 960 {}
N -500 1060 -520 1060 {}
N -520 960 -520 1060 {}
N -520 1060 -520 1160 {}
N -460 760 -460 860 {}
N -460 860 -460 960 {}
N -460 960 -460 1060 {}
N 160 160 500 160 {}
N 500 160 500 490 {}
N 500 550 500 610 {}
N 500 670 500 730 {}
N 500 790 500 830 {}
N 500 890 500 930 {}
N 500 990 500 1030 {}
N 500 1090 500 1160 {}
N 500 520 520 520 {}
N 520 520 520 0 {}
N 500 640 520 640 {}
N 500 760 520 760 {}
N 520 640 520 760 {}
N 500 860 520 860 {}
N 520 760 520 860 {}
N 500 960 520 960 {}
N 520 860 520 960 {}
N 500 1060 520 1060 {}
N 520 960 520 1060 {}
N 520 1060 520 1160 {}
N 460 760 460 860 {}
N 460 860 460 960 {}
N 460 960 460 1060 {}
N -460 520 460 520 {}
N -460 640 460 640 {}
N -500 580 -420 580 {}
N -420 580 -420 760 {}
N -460 760 -420 760 {}
N -420 760 460 760 {}
N 1160 470 1160 0 {}
N 500 580 1160 580 {}
N 1160 580 1500 580 {}
N 1160 530 1160 580 {}
N -1000 240 -200 240 {}
N 200 240 640 240 {}
N -1000 380 -40 380 {}
N -1000 460 -440 460 {}
N -440 460 -440 520 {}
N -1000 600 -440 600 {}
N -440 600 -440 640 {}
N -1000 0 1160 0 {}
N -1000 1160 520 1160 {}
