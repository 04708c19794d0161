v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -30 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -60 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=vbc}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MT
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
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l4 lab=vss}
T {tail, 0.5 uA} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l5 lab=f1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l8 lab=vss}
T {input near vdd, 600 um2 for 0.2 mV} 1500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l9 lab=f2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l12 lab=vss}
T {input near vdd, 600 um2 for 0.2 mV} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=R1
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 0 250 0 1 {name=l14 lab=f1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l15 lab=vss}
T {930 k top load, matches better than a PMOS source} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 220 0 0 {name=R2
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 190 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 360 250 0 1 {name=l17 lab=f2}
C {devices/lab_pin.sym} 340 220 0 0 {name=l18 lab=vss}
T {930 k top load, matches better than a PMOS source} 420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 220 0 0 {name=M3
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
C {devices/lab_pin.sym} 740 250 0 1 {name=l19 lab=k}
C {devices/lab_pin.sym} 700 220 0 0 {name=l20 lab=vbc}
C {devices/lab_pin.sym} 740 190 0 1 {name=l21 lab=f1}
C {devices/lab_pin.sym} 740 220 0 1 {name=l22 lab=vdd}
T {folding cascode, 320 um2 so its Vt error through R stays near 0.05 mV} 780 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 220 0 0 {name=M4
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
C {devices/lab_pin.sym} 1100 250 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l24 lab=vbc}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l25 lab=f2}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l26 lab=vdd}
T {folding cascode, 320 um2 so its Vt error through R stays near 0.05 mV} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M5a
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l35 lab=ks}
C {devices/lab_pin.sym} -20 440 0 0 {name=l36 lab=k}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=ksb}
C {devices/lab_pin.sym} 20 440 0 1 {name=l38 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M5b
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
C {devices/lab_pin.sym} 380 410 0 1 {name=l39 lab=ksb}
C {devices/lab_pin.sym} 340 440 0 0 {name=l40 lab=k}
C {devices/lab_pin.sym} 380 470 0 1 {name=l41 lab=ksc}
C {devices/lab_pin.sym} 380 440 0 1 {name=l42 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 420 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M5c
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
C {devices/lab_pin.sym} 740 410 0 1 {name=l43 lab=ksc}
C {devices/lab_pin.sym} 700 440 0 0 {name=l44 lab=k}
C {devices/lab_pin.sym} 740 470 0 1 {name=l45 lab=ksd}
C {devices/lab_pin.sym} 740 440 0 1 {name=l46 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 780 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=M5d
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
C {devices/lab_pin.sym} 1100 410 0 1 {name=l47 lab=ksd}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l48 lab=k}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l50 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 1140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=M6a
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
C {devices/lab_pin.sym} 1460 410 0 1 {name=l51 lab=os}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l52 lab=k}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l53 lab=osb}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l54 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 1500 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M6b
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
C {devices/lab_pin.sym} 1820 410 0 1 {name=l55 lab=osb}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l56 lab=k}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l57 lab=osc}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l58 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 1860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M6c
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l59 lab=osc}
C {devices/lab_pin.sym} -20 660 0 0 {name=l60 lab=k}
C {devices/lab_pin.sym} 20 690 0 1 {name=l61 lab=osd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l62 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M6d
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
C {devices/lab_pin.sym} 380 630 0 1 {name=l63 lab=osd}
C {devices/lab_pin.sym} 340 660 0 0 {name=l64 lab=k}
C {devices/lab_pin.sym} 380 690 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 380 660 0 1 {name=l66 lab=vss}
T {quarter of L = 80, W = 1 keeps k 0.3 V under the fold at ss} 420 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M7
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
C {devices/lab_pin.sym} 740 630 0 1 {name=l67 lab=k}
C {devices/lab_pin.sym} 700 660 0 0 {name=l68 lab=vcm}
C {devices/lab_pin.sym} 740 690 0 1 {name=l69 lab=ks}
C {devices/lab_pin.sym} 740 660 0 1 {name=l70 lab=vss}
T {cascode, equalises the mirror drains} 780 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=M8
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
C {devices/lab_pin.sym} 1100 630 0 1 {name=l71 lab=out}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l72 lab=vcm}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l73 lab=os}
C {devices/lab_pin.sym} 1100 660 0 1 {name=l74 lab=vss}
T {cascode, equalises the mirror drains} 1140 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 660 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1440 690 0 1 {name=l76 lab=out}
T {9.8 pF, dominant pole of the loop, 57 deg at ff with the lower triode overdrive} 1500 700 0 0 0.2 0.2 {}
