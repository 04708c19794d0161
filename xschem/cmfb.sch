v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback} -2000 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -2000 400 0 0 {name=p1 lab=sense}
C {devices/opin.sym} 3900 780 0 0 {name=p2 lab=vcmfb}
C {devices/ipin.sym} 3900 130 0 1 {name=p3 lab=pd}
C {devices/ipin.sym} -2000 440 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -2000 0 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -2000 1000 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1720 560 0 0 {name=MB0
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
T {1 uA diode} -1780 590 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1520 560 0 0 {name=MB1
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
T {1 uA into the tail diode} -1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1520 150 0 0 {name=MB2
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
T {tail diode} -1460 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 150 0 0 {name=MT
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
T {1 uA tail} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 400 0 0 {name=MI1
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
T {small gate, the 250 kOhm tap of R2 drives it} 640 450 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 400 0 1 {name=MI2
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
T {matches the sense device} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 560 0 1 {name=ML1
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
T {balancing diode} 660 605 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 560 0 0 {name=ML2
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
T {pair and trim current, each sink takes as much} 1140 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3470 130 0 1 {name=MS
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
T {divider switch, 2 kOhm against 2 MOhm} 3530 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 250 0 1 {name=RD0
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 3480 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 350 0 1 {name=RD1
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 3480 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 450 0 1 {name=RD2
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 3480 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 550 0 1 {name=RD3
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 3480 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 650 0 1 {name=RD4
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 3480 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 250 0 1 {name=RD5
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2830 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 350 0 1 {name=RD6
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2830 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 450 0 1 {name=RD7
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2830 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 550 0 1 {name=RD8
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2830 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 650 0 1 {name=RD9
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2830 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 250 0 1 {name=RD10
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2180 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 350 0 1 {name=RD11
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2180 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 450 0 1 {name=RD12
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2180 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 550 0 1 {name=RD13
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2180 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2150 650 0 1 {name=RD14
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, vocm at a quarter of vdd} 2180 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 1 {name=RD15
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 1530 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 350 0 1 {name=RD16
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 1530 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 450 0 1 {name=RD17
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 1530 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 550 0 1 {name=RD18
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 1530 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 650 0 1 {name=RD19
L=98.56
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {111 kOhm unit, vocm at 0.27 vdd for the output sinks at 85 C} 1530 655 0 0 0.2 0.2 {}
C {devices/capa.sym} -1300 430 0 0 {name=Cw_sense m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -1280 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 810 0 0 {name=Cw_vcmfb m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1380 860 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 210 0 0 {name=Cw_vocm m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1380 260 0 1 0.2 0.2 {}
C {devices/capa.sym} 1000 250 0 0 {name=Cw_tail m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1020 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -920 150 0 0 {name=MJT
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
T {about 150 nA tail: the start-up slew of the trim, with its gm held by RJ1 and RJ2} -860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1120 400 0 0 {name=MJ1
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
T {small gate on the R2 tap} -1160 450 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 400 0 1 {name=MJ2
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
T {matches MJ1} -640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1080 560 0 1 {name=MK1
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
T {mirror diode} -1140 605 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 560 0 0 {name=MK2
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
T {mirror output} -660 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 560 0 0 {name=CI model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
T {3 pF} -420 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 620 0 0 {name=MNI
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
T {trim current, lvt for headroom under the trim amplifier at ff} -20 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 170 150 0 1 {name=MPD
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
T {trim mirror diode} 110 110 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 330 150 0 0 {name=MPI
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
T {adds twice the trim current to the sink diode} 390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 700 0 0 {name=MP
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
T {clears the trim in power-down} -260 795 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 510 0 0 {name=Cw_vi
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -180 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -60 740 0 1 {name=RNI
L=133.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {150 kOhm, bounds the trim gain as its current grows} -30 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 290 0 0 {name=RS1
L=133.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {150 kOhm, the common-mode loop then crosses well under the feedback buffer} 670 335 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 290 0 1 {name=RS2
L=133.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {matches RS1} 1130 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1100 290 0 0 {name=RJ1
L=888
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {about 1 MOhm, keeps the trim gm of a 50 nA tail while the tail slews three times faster} -1130 335 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 290 0 1 {name=RJ2
L=888
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {matches RJ1} -670 335 0 0 0.2 0.2 {}
N -1700 590 -1700 1000 {}
N -1700 560 -1680 560 {}
N -1680 560 -1680 620 {}
N -1680 620 -1700 620 {}
N -1500 590 -1500 1000 {}
N -1500 560 -1480 560 {}
N -1480 560 -1480 620 {}
N -1480 620 -1500 620 {}
N -1500 150 -1480 150 {}
N -1480 150 -1480 0 {}
N -1500 120 -1500 0 {}
N -1500 180 -1500 210 {}
N -1500 210 -1560 210 {}
N -1560 210 -1560 150 {}
N -1560 150 -1540 150 {}
N -1500 210 -1500 530 {}
N -1700 530 -1700 440 {}
N -1700 480 -1760 480 {}
N -1760 480 -1760 560 {}
N -1760 560 -1740 560 {}
N -1700 500 -1560 500 {}
N -1560 500 -1560 560 {}
N -1560 560 -1540 560 {}
N -2000 440 -1700 440 {}
N -900 150 -880 150 {}
N -880 150 -880 0 {}
N -900 120 -900 0 {}
N -900 180 -900 220 {}
N -1100 220 -900 220 {}
N -900 220 -700 220 {}
N -1100 220 -1100 260 {}
N -700 220 -700 260 {}
N -1100 320 -1100 370 {}
N -700 320 -700 370 {}
N -1100 400 -1080 400 {}
N -1080 400 -1080 220 {}
N -700 400 -720 400 {}
N -720 400 -720 220 {}
N -1100 590 -1100 1000 {}
N -1100 560 -1120 560 {}
N -1120 560 -1120 620 {}
N -1120 620 -1100 620 {}
N -700 590 -700 1000 {}
N -700 560 -680 560 {}
N -680 560 -680 620 {}
N -680 620 -700 620 {}
N -1100 430 -1100 530 {}
N -700 430 -700 530 {}
N -1060 560 -740 560 {}
N -1100 480 -1040 480 {}
N -1040 480 -1040 560 {}
N -300 730 -300 1000 {}
N -300 700 -280 700 {}
N -280 700 -280 760 {}
N -280 760 -300 760 {}
N -700 480 -450 480 {}
N -450 480 -450 530 {}
N -450 590 -450 1000 {}
N -450 480 -300 480 {}
N -300 480 -300 670 {}
N -300 480 -200 480 {}
N -200 540 -200 1000 {}
N -200 480 -120 480 {}
N -120 480 -120 620 {}
N -120 620 -100 620 {}
N -60 650 -60 710 {}
N -60 770 -60 1000 {}
N -60 620 -40 620 {}
N -40 620 -40 740 {}
N -40 740 -40 1000 {}
N 150 150 130 150 {}
N 130 150 130 0 {}
N 350 150 370 150 {}
N 370 150 370 0 {}
N 150 120 150 0 {}
N 350 120 350 0 {}
N 190 150 310 150 {}
N 150 180 150 210 {}
N 150 210 210 210 {}
N 210 210 210 150 {}
N 150 210 150 560 {}
N 150 560 -60 560 {}
N -60 560 -60 590 {}
N 900 150 920 150 {}
N 920 150 920 0 {}
N 900 120 900 0 {}
N 900 180 900 220 {}
N 700 220 900 220 {}
N 900 220 1000 220 {}
N 1000 220 1100 220 {}
N 700 220 700 260 {}
N 1100 220 1100 260 {}
N 700 320 700 370 {}
N 1100 320 1100 370 {}
N 700 400 720 400 {}
N 720 400 720 220 {}
N 1100 400 1080 400 {}
N 1080 400 1080 220 {}
N 700 590 700 1000 {}
N 700 560 680 560 {}
N 680 560 680 620 {}
N 680 620 700 620 {}
N 1100 590 1100 1000 {}
N 1100 560 1120 560 {}
N 1120 560 1120 620 {}
N 1120 620 1100 620 {}
N 700 430 700 530 {}
N 1100 430 1100 530 {}
N 700 480 760 480 {}
N 760 480 760 560 {}
N 760 560 740 560 {}
N 1100 480 1040 480 {}
N 1040 480 1040 560 {}
N 1040 560 1060 560 {}
N 680 290 600 290 {}
N 600 290 600 1000 {}
N 1120 290 1220 290 {}
N 1220 290 1220 1000 {}
N -1120 290 -1200 290 {}
N -1200 290 -1200 1000 {}
N -680 290 -600 290 {}
N -600 290 -600 1000 {}
N -1500 250 -940 250 {}
N -940 250 860 250 {}
N 860 250 860 150 {}
N -940 250 -940 150 {}
N 350 180 350 460 {}
N 350 460 1100 460 {}
N 1100 510 1300 510 {}
N 1300 510 1300 780 {}
N 1300 780 1360 780 {}
N 1360 780 3900 780 {}
N 1360 840 1360 1000 {}
N 1400 240 1400 1000 {}
N -1300 460 -1300 1000 {}
N 1000 280 1000 1000 {}
N 3450 280 3450 320 {}
N 3470 250 3470 350 {}
N 3450 380 3450 420 {}
N 3470 350 3470 450 {}
N 3450 480 3450 520 {}
N 3470 450 3470 550 {}
N 3450 580 3450 620 {}
N 3470 550 3470 650 {}
N 3470 650 3470 1000 {}
N 2800 280 2800 320 {}
N 2820 250 2820 350 {}
N 2800 380 2800 420 {}
N 2820 350 2820 450 {}
N 2800 480 2800 520 {}
N 2820 450 2820 550 {}
N 2800 580 2800 620 {}
N 2820 550 2820 650 {}
N 2820 650 2820 1000 {}
N 2150 280 2150 320 {}
N 2170 250 2170 350 {}
N 2150 380 2150 420 {}
N 2170 350 2170 450 {}
N 2150 480 2150 520 {}
N 2170 450 2170 550 {}
N 2150 580 2150 620 {}
N 2170 550 2170 650 {}
N 2170 650 2170 1000 {}
N 1500 280 1500 320 {}
N 1520 250 1520 350 {}
N 1500 380 1500 420 {}
N 1520 350 1520 450 {}
N 1500 480 1500 520 {}
N 1520 450 1520 550 {}
N 1500 580 1500 620 {}
N 1520 550 1520 650 {}
N 1520 650 1520 1000 {}
N 3450 680 3450 720 {}
N 3450 720 3250 720 {}
N 3250 720 3250 180 {}
N 3250 180 2800 180 {}
N 2800 180 2800 220 {}
N 2800 680 2800 720 {}
N 2800 720 2600 720 {}
N 2600 720 2600 180 {}
N 2600 180 2150 180 {}
N 2150 180 2150 220 {}
N 2150 680 2150 720 {}
N 2150 720 1950 720 {}
N 1950 720 1950 180 {}
N 1950 180 1500 180 {}
N 1500 180 1500 220 {}
N 1500 680 1500 1000 {}
N 3450 100 3450 0 {}
N 3450 130 3430 130 {}
N 3430 130 3430 0 {}
N 3450 160 3450 220 {}
N 1500 180 1400 180 {}
N 1400 180 1180 180 {}
N 1180 180 1180 400 {}
N 1180 400 1140 400 {}
N 1180 180 1180 60 {}
N 1180 60 -620 60 {}
N -620 60 -620 400 {}
N -620 400 -660 400 {}
N -2000 400 -1300 400 {}
N -1300 400 -1220 400 {}
N -1220 400 -1140 400 {}
N -1220 400 -1220 100 {}
N -1220 100 580 100 {}
N 580 100 580 400 {}
N 580 400 660 400 {}
N 3900 130 3700 130 {}
N 3700 130 3490 130 {}
N 3700 130 3700 30 {}
N 3700 30 -360 30 {}
N -360 30 -360 700 {}
N -360 700 -340 700 {}
N -2000 0 3450 0 {}
N -2000 1000 3470 1000 {}
C {devices/lab_wire.sym} -560 480 0 0 {name=l1 sig_type=std_logic lab=vi}
C {devices/lab_wire.sym} 1950 300 3 0 {name=l2 sig_type=std_logic lab=vocm}
