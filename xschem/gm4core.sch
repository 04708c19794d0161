v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-input transconductor core} -1400 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1200 200 0 1 {name=p1 lab=v1}
C {devices/ipin.sym} 1200 200 0 0 {name=p2 lab=v2}
C {devices/ipin.sym} -1200 400 0 1 {name=p3 lab=v3}
C {devices/ipin.sym} 1200 400 0 0 {name=p4 lab=v4}
C {devices/opin.sym} 1200 560 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -1200 660 0 0 {name=p6 lab=vcref}
C {devices/ipin.sym} 1200 1000 0 1 {name=p7 lab=ibias}
C {devices/iopin.sym} -1390 0 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -1390 1500 0 1 {name=p9 lab=vss}
C {devices/iopin.sym} -1200 320 0 1 {name=p10 lab=da}
C {devices/iopin.sym} 1200 320 0 0 {name=p11 lab=db}
C {devices/ipin.sym} -1200 480 0 1 {name=p12 lab=ga}
C {devices/ipin.sym} 1200 480 0 0 {name=p13 lab=gb}
C {devices/opin.sym} 1200 960 0 0 {name=p14 lab=vbc}
C {devices/opin.sym} 1200 920 0 0 {name=p15 lab=vcm}
C {devices/iopin.sym} -1200 80 0 1 {name=p16 lab=vtr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -820 150 0 0 {name=MT1A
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
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} -920 105 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -820 250 0 0 {name=MT1B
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
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} -920 290 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -570 150 0 0 {name=MT3A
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
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} -530 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -570 250 0 0 {name=MT3B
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
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} -530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 150 0 1 {name=MT2A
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
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} 920 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 250 0 1 {name=MT2B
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
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} 920 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 150 0 1 {name=MT4A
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
T {triode, upper half of L = 40, 252 nS per pair at VC = 0.12 V} 490 105 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 250 0 1 {name=MT4B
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
T {triode, lower half of L = 40, 252 nS per pair at VC = 0.12 V} 490 290 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -570 480 0 0 {name=MPA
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
T {holding loop pass, long so the loop output keeps its margin at half current} -530 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 480 0 1 {name=MPB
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
T {holding loop pass, long so the loop output keeps its margin at half current} 490 525 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -530 740 0 1 {name=MM1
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
T {mirror, large area for 0.2% match} -450 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 530 740 0 0 {name=MM2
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
T {mirror, large area for 0.2% match} 450 770 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -530 620 0 1 {name=MM3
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
T {wide-swing cascode, wide for a low floor at 85 C} -450 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 530 620 0 0 {name=MM4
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
T {wide-swing cascode, wide for a low floor at 85 C} 450 650 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 30 1060 0 0 {name=MB1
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
T {ibias diode, 1 uA} 90 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -130 1060 0 1 {name=MB2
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
T {0.25 uA} -190 1090 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -170 880 0 0 {name=MB3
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
T {standard Vt, so the cascode sources sit near vdd - 0.35 V} -110 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -280 880 0 1 {name=MB4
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
T {0.25 uA, copy of MB3} -340 840 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 880 0 0 {name=MB6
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
T {0.25 uA, copy of MB3} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1050 0 0 {name=MB7a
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
T {fifth of L = 100, one step above the loop mirror gates} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1140 0 0 {name=MB7b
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
T {fifth of L = 100, one step above the loop mirror gates} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1230 0 0 {name=MB7c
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
T {fifth of L = 100, one step above the loop mirror gates} 340 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1320 0 0 {name=MB7d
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
T {fifth of L = 100, one step above the loop mirror gates} 340 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1410 0 0 {name=MB7e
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
T {fifth of L = 100, one step above the loop mirror gates} 340 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 1060 0 0 {name=MB5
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
T {sets about 0.1 V across MM1 and MM2} -380 1090 0 1 0.2 0.2 {}
C {devices/capa.sym} -1050 350 0 0 {name=Cw_da
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -1070 355 0 1 0.2 0.2 {}
C {devices/capa.sym} 1050 350 0 0 {name=Cw_db
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 1030 355 0 1 0.2 0.2 {}
C {devices/capa.sym} -1050 510 0 0 {name=Cw_ga
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -1070 515 0 1 0.2 0.2 {}
C {devices/capa.sym} 1050 510 0 0 {name=Cw_gb
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 1030 515 0 1 0.2 0.2 {}
C {devices/capa.sym} -720 600 0 0 {name=Cw_ma
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -740 605 0 1 0.2 0.2 {}
C {devices/capa.sym} 1050 590 0 0 {name=Cw_out
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 1030 595 0 1 0.2 0.2 {}
C {devices/capa.sym} -1050 690 0 0 {name=Cw_vcref
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -1070 695 0 1 0.2 0.2 {}
N -800 120 -800 80 {}
N -800 180 -800 220 {}
N -800 150 -780 150 {}
N -780 150 -780 80 {}
N -800 250 -780 250 {}
N -780 250 -780 150 {}
N -840 150 -840 250 {}
N -550 120 -550 80 {}
N -550 180 -550 220 {}
N -550 150 -530 150 {}
N -530 150 -530 80 {}
N -550 250 -530 250 {}
N -530 250 -530 150 {}
N -590 150 -590 250 {}
N -800 280 -800 320 {}
N -800 320 -550 320 {}
N -550 280 -550 320 {}
N -1200 200 -840 200 {}
N -1200 400 -590 400 {}
N -590 400 -590 250 {}
N -800 320 -1050 320 {}
N -1050 320 -1200 320 {}
N -550 320 -550 450 {}
N -1200 480 -1050 480 {}
N -1050 480 -590 480 {}
N -550 480 -510 480 {}
N -510 480 -510 0 {}
N -550 510 -550 590 {}
N -550 650 -550 710 {}
N -550 770 -550 1500 {}
N -550 620 -570 620 {}
N -570 620 -570 740 {}
N -550 740 -570 740 {}
N -570 740 -570 1500 {}
N -1050 380 -1350 380 {}
N -1050 540 -1350 540 {}
N 800 120 800 80 {}
N 800 180 800 220 {}
N 800 150 780 150 {}
N 780 150 780 80 {}
N 800 250 780 250 {}
N 780 250 780 150 {}
N 840 150 840 250 {}
N 550 120 550 80 {}
N 550 180 550 220 {}
N 550 150 530 150 {}
N 530 150 530 80 {}
N 550 250 530 250 {}
N 530 250 530 150 {}
N 590 150 590 250 {}
N 800 280 800 320 {}
N 800 320 550 320 {}
N 550 280 550 320 {}
N 1200 200 840 200 {}
N 1200 400 590 400 {}
N 590 400 590 250 {}
N 800 320 1050 320 {}
N 1050 320 1200 320 {}
N 550 320 550 450 {}
N 1200 480 1050 480 {}
N 1050 480 590 480 {}
N 550 480 510 480 {}
N 510 480 510 0 {}
N 550 510 550 590 {}
N 550 650 550 710 {}
N 550 770 550 1500 {}
N 550 620 570 620 {}
N 570 620 570 740 {}
N 550 740 570 740 {}
N 570 740 570 1500 {}
N 1050 380 1350 380 {}
N 1050 540 1350 540 {}
N -510 620 510 620 {}
N -510 740 510 740 {}
N -550 550 -470 550 {}
N -470 550 -470 740 {}
N -550 570 -720 570 {}
N -720 630 -720 1500 {}
N 550 560 1050 560 {}
N 1050 560 1200 560 {}
N 1050 620 1350 620 {}
N -1200 660 -1050 660 {}
N -1050 720 -1350 720 {}
N -1350 380 -1350 1500 {}
N 1350 380 1350 1500 {}
N 0 0 0 820 {}
N -320 820 0 820 {}
N 0 820 320 820 {}
N -300 850 -300 820 {}
N -300 880 -320 880 {}
N -320 880 -320 820 {}
N -150 850 -150 820 {}
N -150 880 -130 880 {}
N -130 880 -130 820 {}
N -260 880 -190 880 {}
N -150 910 -150 940 {}
N -150 940 -210 940 {}
N -210 940 -210 880 {}
N 300 850 300 820 {}
N 300 880 320 880 {}
N 320 880 320 820 {}
N -150 940 -150 960 {}
N -150 960 240 960 {}
N 240 960 240 880 {}
N 240 880 260 880 {}
N -300 910 -300 1030 {}
N -300 990 -360 990 {}
N -360 990 -360 1060 {}
N -360 1060 -340 1060 {}
N -360 990 -360 620 {}
N -300 1090 -300 1500 {}
N -300 1060 -280 1060 {}
N -280 1060 -280 1120 {}
N -280 1120 -300 1120 {}
N -150 960 -150 1030 {}
N -110 1060 10 1060 {}
N -150 1090 -150 1500 {}
N -150 1060 -170 1060 {}
N -170 1060 -170 1120 {}
N -170 1120 -150 1120 {}
N 50 1090 50 1500 {}
N 50 1060 70 1060 {}
N 70 1060 70 1120 {}
N 70 1120 50 1120 {}
N 50 1030 50 1000 {}
N 50 1000 -10 1000 {}
N -10 1000 -10 1060 {}
N 50 1000 1200 1000 {}
N 300 910 300 1020 {}
N 300 1080 300 1110 {}
N 260 1050 260 1140 {}
N 300 1170 300 1200 {}
N 260 1140 260 1230 {}
N 300 1260 300 1290 {}
N 260 1230 260 1320 {}
N 300 1350 300 1380 {}
N 260 1320 260 1410 {}
N 300 1440 300 1500 {}
N 300 1050 320 1050 {}
N 300 1140 320 1140 {}
N 300 1230 320 1230 {}
N 300 1320 320 1320 {}
N 300 1410 320 1410 {}
N 320 1050 320 1500 {}
N 300 980 220 980 {}
N 220 980 220 1050 {}
N 220 1050 260 1050 {}
N 240 960 1200 960 {}
N 300 920 1200 920 {}
N -1390 0 0 0 {}
N 0 0 510 0 {}
N -1200 80 800 80 {}
N -1390 1500 1350 1500 {}
