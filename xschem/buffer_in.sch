v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input buffer} -200 -100 0 0 0.4 0.4 {}
C {devices/ipin.sym} 1180 220 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 3180 220 0 1 {name=p2 lab=inn}
C {devices/iopin.sym} 2400 330 0 0 {name=p3 lab=ra}
C {devices/iopin.sym} 4400 330 0 0 {name=p4 lab=rb}
C {devices/ipin.sym} 780 220 0 0 {name=p5 lab=ka}
C {devices/ipin.sym} 2780 220 0 0 {name=p6 lab=kb}
C {devices/iopin.sym} 2400 150 0 0 {name=p7 lab=xp}
C {devices/iopin.sym} 4400 150 0 0 {name=p8 lab=xn}
C {devices/ipin.sym} -160 250 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} -160 0 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -160 640 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MB0
L=8
W=2
nf=2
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
W=2
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 960 100 0 0 {name=MTA
L=2
W=48
nf=6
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
T {6 uA tail, leaves the input pair 0.3 V above its loads} 910 132 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 220 0 0 {name=MIA1
L=2
W=80
nf=8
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
T {160 um2 against raw offset, weak inversion, bootstrapped by the tail} 850 252 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 1 {name=MIA2
L=2
W=80
nf=8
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
T {160 um2 against raw offset, weak inversion, bootstrapped by the tail} 1110 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 380 0 1 {name=MLA1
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
model=nfet_01v8
spiceprefix=X
}
T {small load, its mirror pole far above the loop} 870 420 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 380 0 0 {name=MLA2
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
model=nfet_01v8
spiceprefix=X
}
T {small load, its mirror pole far above the loop} 1095 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 480 0 1 {name=RLA1
L=44.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {50 kOhm degeneration, 0.15 V drop keeps the pair saturated at ff} 850 520 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1060 480 0 0 {name=RLA2
L=44.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {50 kOhm degeneration, 0.15 V drop keeps the pair saturated at ff} 1115 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MFA
L=2
W=24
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
T {3 uA second-stage load, moves the output pole above the loop} 1590 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=MDA
L=2
W=12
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
T {second stage at the load density, no systematic offset} 1590 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1420 300 2 0 {name=RZA
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {29 kOhm, Miller zero just past 1/gm of the second stage} 1400 315 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 200 0 0 {name=CCA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {0.97 pF Miller capacitance, sized for the in-phase loop of both halves} 1560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 240 0 0 {name=MPA
L=1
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
T {5 uA weak inversion, doubles the follower gain into R1/2} 2050 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 420 0 0 {name=MSA
L=8
W=10
nf=10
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
T {5 uA R1-end sink, 0.24 V overdrive for low noise} 2050 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 100 0 0 {name=MTB
L=2
W=48
nf=6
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
T {6 uA tail, leaves the input pair 0.3 V above its loads} 2910 132 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 220 0 0 {name=MIB1
L=2
W=80
nf=8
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
T {160 um2 against raw offset, weak inversion, bootstrapped by the tail} 2850 252 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 220 0 1 {name=MIB2
L=2
W=80
nf=8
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
T {160 um2 against raw offset, weak inversion, bootstrapped by the tail} 3110 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 380 0 1 {name=MLB1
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
model=nfet_01v8
spiceprefix=X
}
T {small load, its mirror pole far above the loop} 2870 420 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 380 0 0 {name=MLB2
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
model=nfet_01v8
spiceprefix=X
}
T {small load, its mirror pole far above the loop} 3095 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 480 0 1 {name=RLB1
L=44.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {50 kOhm degeneration, 0.15 V drop keeps the pair saturated at ff} 2850 520 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3060 480 0 0 {name=RLB2
L=44.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {50 kOhm degeneration, 0.15 V drop keeps the pair saturated at ff} 3115 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MFB
L=2
W=24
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
T {3 uA second-stage load, moves the output pole above the loop} 3590 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 380 0 0 {name=MDB
L=2
W=12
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
T {second stage at the load density, no systematic offset} 3590 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3420 300 2 0 {name=RZB
L=26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {29 kOhm, Miller zero just past 1/gm of the second stage} 3400 315 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 200 0 0 {name=CCB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {0.97 pF Miller capacitance, sized for the in-phase loop of both halves} 3560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3960 240 0 0 {name=MPB
L=1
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
T {5 uA weak inversion, doubles the follower gain into R1/2} 4050 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3960 420 0 0 {name=MSB
L=8
W=10
nf=10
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
T {5 uA R1-end sink, 0.24 V overdrive for low noise} 4050 425 0 0 0.2 0.2 {}
N -160 250 20 250 {}
N 20 250 20 310 {}
N -20 340 -40 340 {}
N -40 250 -40 340 {}
N -40 340 -40 580 {}
N 140 340 120 340 {}
N 120 340 120 580 {}
N 180 150 180 200 {}
N 180 200 180 310 {}
N 140 120 120 120 {}
N 120 50 120 120 {}
N 120 120 120 200 {}
N 120 200 180 200 {}
N 20 370 20 640 {}
N 20 340 40 340 {}
N 40 340 40 640 {}
N 180 370 180 640 {}
N 180 340 200 340 {}
N 200 340 200 640 {}
N 180 90 180 0 {}
N 180 120 200 120 {}
N 200 120 200 0 {}
N 980 70 980 0 {}
N 980 100 1000 100 {}
N 1000 100 1000 0 {}
N 940 100 920 100 {}
N 920 100 920 50 {}
N 980 130 980 160 {}
N 900 190 900 160 {}
N 900 160 1060 160 {}
N 1060 160 1060 190 {}
N 900 220 920 220 {}
N 920 220 920 160 {}
N 1060 220 1040 220 {}
N 1040 220 1040 160 {}
N 780 220 860 220 {}
N 1100 220 1180 220 {}
N 900 250 900 350 {}
N 1060 250 1060 350 {}
N 940 380 1020 380 {}
N 980 380 980 300 {}
N 980 300 900 300 {}
N 900 410 900 450 {}
N 1060 410 1060 450 {}
N 900 510 900 640 {}
N 1060 510 1060 640 {}
N 920 480 940 480 {}
N 940 480 940 640 {}
N 1040 480 1020 480 {}
N 1020 480 1020 640 {}
N 900 380 880 380 {}
N 880 380 880 640 {}
N 1060 380 1080 380 {}
N 1080 380 1080 640 {}
N 1520 70 1520 0 {}
N 1520 100 1540 100 {}
N 1540 100 1540 0 {}
N 1480 100 1460 100 {}
N 1460 100 1460 50 {}
N 1520 130 1520 350 {}
N 1520 410 1520 640 {}
N 1520 380 1540 380 {}
N 1540 380 1540 640 {}
N 1060 330 1420 330 {}
N 1420 330 1420 380 {}
N 1420 380 1480 380 {}
N 1420 270 1420 230 {}
N 1420 170 1420 150 {}
N 1420 150 1520 150 {}
N 1440 300 1460 300 {}
N 1460 300 1460 640 {}
N 1520 240 1940 240 {}
N 1980 270 1980 390 {}
N 1980 450 1980 640 {}
N 1980 240 2000 240 {}
N 2000 240 2000 420 {}
N 1980 420 2000 420 {}
N 2000 420 2000 640 {}
N 1940 420 1920 420 {}
N 1920 420 1920 580 {}
N 1980 210 1980 150 {}
N 1980 150 2400 150 {}
N 1980 330 2400 330 {}
N 2980 70 2980 0 {}
N 2980 100 3000 100 {}
N 3000 100 3000 0 {}
N 2940 100 2920 100 {}
N 2920 100 2920 50 {}
N 2980 130 2980 160 {}
N 2900 190 2900 160 {}
N 2900 160 3060 160 {}
N 3060 160 3060 190 {}
N 2900 220 2920 220 {}
N 2920 220 2920 160 {}
N 3060 220 3040 220 {}
N 3040 220 3040 160 {}
N 2780 220 2860 220 {}
N 3100 220 3180 220 {}
N 2900 250 2900 350 {}
N 3060 250 3060 350 {}
N 2940 380 3020 380 {}
N 2980 380 2980 300 {}
N 2980 300 2900 300 {}
N 2900 410 2900 450 {}
N 3060 410 3060 450 {}
N 2900 510 2900 640 {}
N 3060 510 3060 640 {}
N 2920 480 2940 480 {}
N 2940 480 2940 640 {}
N 3040 480 3020 480 {}
N 3020 480 3020 640 {}
N 2900 380 2880 380 {}
N 2880 380 2880 640 {}
N 3060 380 3080 380 {}
N 3080 380 3080 640 {}
N 3520 70 3520 0 {}
N 3520 100 3540 100 {}
N 3540 100 3540 0 {}
N 3480 100 3460 100 {}
N 3460 100 3460 50 {}
N 3520 130 3520 350 {}
N 3520 410 3520 640 {}
N 3520 380 3540 380 {}
N 3540 380 3540 640 {}
N 3060 330 3420 330 {}
N 3420 330 3420 380 {}
N 3420 380 3480 380 {}
N 3420 270 3420 230 {}
N 3420 170 3420 150 {}
N 3420 150 3520 150 {}
N 3440 300 3460 300 {}
N 3460 300 3460 640 {}
N 3520 240 3940 240 {}
N 3980 270 3980 390 {}
N 3980 450 3980 640 {}
N 3980 240 4000 240 {}
N 4000 240 4000 420 {}
N 3980 420 4000 420 {}
N 4000 420 4000 640 {}
N 3940 420 3920 420 {}
N 3920 420 3920 580 {}
N 3980 210 3980 150 {}
N 3980 150 4400 150 {}
N 3980 330 4400 330 {}
N 120 50 3460 50 {}
N -40 580 3920 580 {}
N -160 0 3540 0 {}
N -160 640 4000 640 {}
C {devices/lab_wire.sym} 950 160 0 0 {name=l1 sig_type=std_logic lab=taila}
C {devices/lab_wire.sym} 1520 190 3 0 {name=l2 sig_type=std_logic lab=gatea}
C {devices/lab_wire.sym} 2950 160 0 0 {name=l3 sig_type=std_logic lab=tailb}
C {devices/lab_wire.sym} 3520 190 3 0 {name=l4 sig_type=std_logic lab=gateb}
