v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback buffer} -200 -100 0 0 0.4 0.4 {}
C {devices/ipin.sym} 1760 220 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 3960 220 0 1 {name=p2 lab=inn}
C {devices/iopin.sym} 3000 330 0 0 {name=p3 lab=ra}
C {devices/iopin.sym} 5200 330 0 0 {name=p4 lab=rb}
C {devices/ipin.sym} 1280 220 0 0 {name=p5 lab=ka}
C {devices/ipin.sym} 3480 220 0 0 {name=p6 lab=kb}
C {devices/iopin.sym} 3000 150 0 0 {name=p7 lab=xp}
C {devices/iopin.sym} 5200 150 0 0 {name=p8 lab=xn}
C {devices/ipin.sym} -160 250 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} -160 0 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -160 720 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MB0
L=8
W=4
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
T {1 uA diode, long for low sink noise} -30 390 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 340 0 0 {name=MB1
L=8
W=4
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
T {1 uA into the tail diode} 250 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 120 0 0 {name=MB3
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
T {1 uA into the cascode diode} 650 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 380 0 0 {name=MB4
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
T {sink cascode replica at 1 uA} 650 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 500 0 0 {name=RCS
L=178.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {200 kOhm gives the sinks 0.2 V at 1 uA, 0.16 V at ss} 605 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 120 0 0 {name=MB2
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
T {tail diode, 0.09 V overdrive for ss headroom} 250 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MTA
L=2
W=16
nf=2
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
T {2 uA tail, 2x the diode} 1450 132 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 220 0 0 {name=MIA1
L=2
W=0.5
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
T {flipped gate under 6 fF, offset and noise divided by the gain} 1350 252 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 220 0 1 {name=MIA2
L=2
W=0.5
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
T {flipped gate under 6 fF, offset and noise divided by the gain} 1690 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 380 0 1 {name=MLA1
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
T {1 uA load} 1370 420 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 380 0 0 {name=MLA2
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
T {1 uA load} 1675 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MFA
L=2
W=32
nf=4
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
T {4 uA second-stage load, so the pass gate does not slew into the larger Miller capacitor} 2190 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 380 0 0 {name=MDA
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
T {second stage at the load density, no systematic offset} 2190 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 300 2 0 {name=RZA
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm moves the Miller zero left} 1950 315 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 200 0 0 {name=CCA model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
T {0.49 pF Miller capacitance, slow enough that the chop-edge loss tracks the input buffer} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 240 0 0 {name=MPA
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {1.5 uA weak inversion, long for output resistance at x} 2650 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 400 0 0 {name=MCA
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {sink cascode, keeps the R2-end conductance far below 1/R2} 2650 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 540 0 0 {name=MSA
L=8
W=6
nf=6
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
T {1.5 uA R2-end sink, 0.12 V overdrive under its cascode} 2650 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 100 0 0 {name=MTB
L=2
W=16
nf=2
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
T {2 uA tail, 2x the diode} 3650 132 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 220 0 0 {name=MIB1
L=2
W=0.5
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
T {flipped gate under 6 fF, offset and noise divided by the gain} 3550 252 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 220 0 1 {name=MIB2
L=2
W=0.5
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
T {flipped gate under 6 fF, offset and noise divided by the gain} 3890 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 380 0 1 {name=MLB1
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
T {1 uA load} 3570 420 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3820 380 0 0 {name=MLB2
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
T {1 uA load} 3875 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 100 0 0 {name=MFB
L=2
W=32
nf=4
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
T {4 uA second-stage load, so the pass gate does not slew into the larger Miller capacitor} 4390 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 380 0 0 {name=MDB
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
T {second stage at the load density, no systematic offset} 4390 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4220 300 2 0 {name=RZB
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm moves the Miller zero left} 4150 315 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4220 200 0 0 {name=CCB model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
T {0.49 pF Miller capacitance, slow enough that the chop-edge loss tracks the input buffer} 4360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4760 240 0 0 {name=MPB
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {1.5 uA weak inversion, long for output resistance at x} 4850 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4760 400 0 0 {name=MCB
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
model=nfet_01v8_lvt
spiceprefix=X
}
T {sink cascode, keeps the R2-end conductance far below 1/R2} 4850 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 540 0 0 {name=MSB
L=8
W=6
nf=6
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
T {1.5 uA R2-end sink, 0.12 V overdrive under its cascode} 4850 545 0 0 0.2 0.2 {}
N -160 250 20 250 {}
N 20 250 20 310 {}
N -20 340 -40 340 {}
N -40 250 -40 340 {}
N -40 340 -40 660 {}
N 140 340 120 340 {}
N 120 340 120 660 {}
N 180 150 180 200 {}
N 180 200 180 310 {}
N 140 120 120 120 {}
N 120 50 120 120 {}
N 120 120 120 200 {}
N 120 200 180 200 {}
N 540 120 520 120 {}
N 520 120 520 50 {}
N 580 150 580 350 {}
N 540 380 520 380 {}
N 520 300 520 380 {}
N 520 380 520 620 {}
N 520 300 580 300 {}
N 580 410 580 470 {}
N 580 530 580 720 {}
N 560 500 540 500 {}
N 540 500 540 720 {}
N 580 90 580 0 {}
N 580 120 600 120 {}
N 600 120 600 0 {}
N 580 380 600 380 {}
N 600 380 600 720 {}
N 20 370 20 720 {}
N 20 340 40 340 {}
N 40 340 40 720 {}
N 180 370 180 720 {}
N 180 340 200 340 {}
N 200 340 200 720 {}
N 180 90 180 0 {}
N 180 120 200 120 {}
N 200 120 200 0 {}
N 1520 70 1520 0 {}
N 1520 100 1540 100 {}
N 1540 100 1540 0 {}
N 1480 100 1460 100 {}
N 1460 100 1460 50 {}
N 1520 130 1520 160 {}
N 1400 190 1400 160 {}
N 1400 160 1640 160 {}
N 1640 160 1640 190 {}
N 1400 220 1420 220 {}
N 1420 220 1420 160 {}
N 1640 220 1620 220 {}
N 1620 220 1620 160 {}
N 1280 220 1360 220 {}
N 1680 220 1760 220 {}
N 1400 250 1400 350 {}
N 1640 250 1640 350 {}
N 1440 380 1600 380 {}
N 1520 380 1520 300 {}
N 1520 300 1400 300 {}
N 1400 410 1400 720 {}
N 1640 410 1640 720 {}
N 1400 380 1380 380 {}
N 1380 380 1380 720 {}
N 1640 380 1660 380 {}
N 1660 380 1660 720 {}
N 2120 70 2120 0 {}
N 2120 100 2140 100 {}
N 2140 100 2140 0 {}
N 2080 100 2060 100 {}
N 2060 100 2060 50 {}
N 2120 130 2120 350 {}
N 2120 410 2120 720 {}
N 2120 380 2140 380 {}
N 2140 380 2140 720 {}
N 1640 330 2020 330 {}
N 2020 330 2020 380 {}
N 2020 380 2080 380 {}
N 2020 270 2020 230 {}
N 2020 170 2020 150 {}
N 2020 150 2120 150 {}
N 2040 300 2060 300 {}
N 2060 300 2060 720 {}
N 2120 240 2540 240 {}
N 2580 270 2580 370 {}
N 2580 430 2580 510 {}
N 2580 570 2580 720 {}
N 2580 240 2600 240 {}
N 2600 240 2600 400 {}
N 2580 400 2600 400 {}
N 2600 400 2600 540 {}
N 2580 540 2600 540 {}
N 2600 540 2600 720 {}
N 2540 400 2500 400 {}
N 2500 400 2500 620 {}
N 2540 540 2520 540 {}
N 2520 540 2520 660 {}
N 2580 210 2580 150 {}
N 2580 150 3000 150 {}
N 2580 330 3000 330 {}
N 3720 70 3720 0 {}
N 3720 100 3740 100 {}
N 3740 100 3740 0 {}
N 3680 100 3660 100 {}
N 3660 100 3660 50 {}
N 3720 130 3720 160 {}
N 3600 190 3600 160 {}
N 3600 160 3840 160 {}
N 3840 160 3840 190 {}
N 3600 220 3620 220 {}
N 3620 220 3620 160 {}
N 3840 220 3820 220 {}
N 3820 220 3820 160 {}
N 3480 220 3560 220 {}
N 3880 220 3960 220 {}
N 3600 250 3600 350 {}
N 3840 250 3840 350 {}
N 3640 380 3800 380 {}
N 3720 380 3720 300 {}
N 3720 300 3600 300 {}
N 3600 410 3600 720 {}
N 3840 410 3840 720 {}
N 3600 380 3580 380 {}
N 3580 380 3580 720 {}
N 3840 380 3860 380 {}
N 3860 380 3860 720 {}
N 4320 70 4320 0 {}
N 4320 100 4340 100 {}
N 4340 100 4340 0 {}
N 4280 100 4260 100 {}
N 4260 100 4260 50 {}
N 4320 130 4320 350 {}
N 4320 410 4320 720 {}
N 4320 380 4340 380 {}
N 4340 380 4340 720 {}
N 3840 330 4220 330 {}
N 4220 330 4220 380 {}
N 4220 380 4280 380 {}
N 4220 270 4220 230 {}
N 4220 170 4220 150 {}
N 4220 150 4320 150 {}
N 4240 300 4260 300 {}
N 4260 300 4260 720 {}
N 4320 240 4740 240 {}
N 4780 270 4780 370 {}
N 4780 430 4780 510 {}
N 4780 570 4780 720 {}
N 4780 240 4800 240 {}
N 4800 240 4800 400 {}
N 4780 400 4800 400 {}
N 4800 400 4800 540 {}
N 4780 540 4800 540 {}
N 4800 540 4800 720 {}
N 4740 400 4700 400 {}
N 4700 400 4700 620 {}
N 4740 540 4720 540 {}
N 4720 540 4720 660 {}
N 4780 210 4780 150 {}
N 4780 150 5200 150 {}
N 4780 330 5200 330 {}
N 120 50 4260 50 {}
N -40 660 4720 660 {}
N 520 620 4700 620 {}
N -160 0 4340 0 {}
N -160 720 4800 720 {}
C {devices/lab_wire.sym} 1490 160 0 0 {name=l1 sig_type=std_logic lab=taila}
C {devices/lab_wire.sym} 3690 160 0 0 {name=l2 sig_type=std_logic lab=tailb}
