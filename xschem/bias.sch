v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -1700 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1700 500 0 0 {name=p1 lab=pd}
C {devices/opin.sym} 2100 530 0 0 {name=p2 lab=ib_in}
C {devices/opin.sym} 2100 490 0 0 {name=p3 lab=ib_fb}
C {devices/opin.sym} 2100 450 0 0 {name=p4 lab=ib_fc}
C {devices/opin.sym} 2100 410 0 0 {name=p5 lab=ib_cm}
C {devices/opin.sym} 2100 370 0 0 {name=p6 lab=ib_gm1}
C {devices/opin.sym} 2100 330 0 0 {name=p7 lab=ib_gm2}
C {devices/opin.sym} 2100 720 0 0 {name=p8 lab=vcref}
C {devices/iopin.sym} -1700 0 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -1700 1000 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 330 0 1 {name=MP1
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
T {triode type, 0.4 V overdrive at 1 uA} -120 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 330 0 0 {name=MP2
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
T {K = 4, four fingers of MP1} 340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 80 0 1 {name=R1A
L=98
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R1, 182 kOhm in two, sets 1 uA} 260 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 170 0 1 {name=R1B
L=98
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R1, 182 kOhm in two, sets 1 uA} 260 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 560 0 1 {name=MN1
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
T {long, matched to MN2} -120 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 560 0 0 {name=MN2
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
T {long, matched to MN1} 240 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=MN3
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
T {copies the core current, which the filter's p+ poly RC turns into VC} 540 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 150 0 0 {name=MO1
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
T {1 uA, copy of MP1} 730 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 150 0 0 {name=MO2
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
T {1 uA, copy of MP1} 930 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 150 0 0 {name=MO3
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
T {1 uA, copy of MP1} 1130 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 150 0 0 {name=MO4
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
T {1 uA, copy of MP1} 1330 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 150 0 0 {name=MO5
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
T {1 uA, copy of MP1} 1530 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 150 0 0 {name=MO6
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
T {1 uA, copy of MP1} 1730 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -745 150 0 0 {name=MS1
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
T {weak pull-up, 0.3 uA in three} -805 110 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -745 290 0 0 {name=MS2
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
T {weak pull-up} -805 290 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -630 800 0 1 {name=MS3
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
T {outruns the pull-up once running, 4x its 0.42 uA at ss and 1.98 V} -710 730 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 560 0 0 {name=MS4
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
T {kick from the zero state} -460 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -870 800 0 0 {name=MS5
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
T {no kick in power-down} -930 850 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 330 0 0 {name=MD1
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
T {switch, leakage only} -460 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -370 800 0 0 {name=MD2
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
T {switch, leakage only} -310 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1420 330 0 0 {name=MD3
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
T {inverter} -1480 290 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1420 560 0 0 {name=MD4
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
T {inverter} -1480 640 0 1 0.2 0.2 {}
C {devices/capa.sym} -300 480 0 0 {name=Cw_vgp
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -320 500 0 1 0.2 0.2 {}
C {devices/capa.sym} 340 530 0 0 {name=Cw_vgn
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 360 580 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 230 0 0 {name=Cw_vsr
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 400 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 750 0 0 {name=Cw_vcref
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 820 800 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 590 0 0 {name=Cw_st
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -580 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -745 430 0 0 {name=MS6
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
T {0.8 um, because the 0.42 um and 1 um bins have a negative pclm at ss} -805 430 0 1 0.2 0.2 {}
N -200 300 -200 0 {}
N -200 330 -220 330 {}
N -220 330 -220 0 {}
N 200 50 200 0 {}
N 200 110 200 140 {}
N 200 200 200 240 {}
N 200 240 200 300 {}
N 200 330 220 330 {}
N 220 330 220 240 {}
N 220 240 200 240 {}
N 220 80 240 80 {}
N 240 80 240 170 {}
N 220 170 240 170 {}
N 240 170 240 1000 {}
N -160 330 160 330 {}
N -200 360 -200 390 {}
N -200 390 -140 390 {}
N -140 390 -140 330 {}
N -200 590 -200 1000 {}
N -200 560 -220 560 {}
N -220 560 -220 620 {}
N -220 620 -200 620 {}
N 200 590 200 1000 {}
N 200 560 220 560 {}
N 220 560 220 620 {}
N 220 620 200 620 {}
N -200 390 -200 530 {}
N 200 360 200 480 {}
N 200 480 200 530 {}
N -160 560 160 560 {}
N 200 480 140 480 {}
N 140 480 140 560 {}
N 0 330 0 280 {}
N 0 280 1660 280 {}
N 700 120 700 0 {}
N 700 150 720 150 {}
N 720 150 720 0 {}
N 660 150 660 280 {}
N 700 180 700 530 {}
N 700 530 2100 530 {}
N 900 120 900 0 {}
N 900 150 920 150 {}
N 920 150 920 0 {}
N 860 150 860 280 {}
N 900 180 900 490 {}
N 900 490 2100 490 {}
N 1100 120 1100 0 {}
N 1100 150 1120 150 {}
N 1120 150 1120 0 {}
N 1060 150 1060 280 {}
N 1100 180 1100 450 {}
N 1100 450 2100 450 {}
N 1300 120 1300 0 {}
N 1300 150 1320 150 {}
N 1320 150 1320 0 {}
N 1260 150 1260 280 {}
N 1300 180 1300 410 {}
N 1300 410 2100 410 {}
N 1500 120 1500 0 {}
N 1500 150 1520 150 {}
N 1520 150 1520 0 {}
N 1460 150 1460 280 {}
N 1500 180 1500 370 {}
N 1500 370 2100 370 {}
N 1700 120 1700 0 {}
N 1700 150 1720 150 {}
N 1720 150 1720 0 {}
N 1660 150 1660 280 {}
N 1700 180 1700 330 {}
N 1700 330 2100 330 {}
N 500 830 500 1000 {}
N 500 800 520 800 {}
N 520 800 520 860 {}
N 520 860 500 860 {}
N 200 500 340 500 {}
N 340 500 440 500 {}
N 440 500 440 800 {}
N 440 800 460 800 {}
N 500 770 500 720 {}
N 500 720 800 720 {}
N 800 720 2100 720 {}
N -500 300 -500 0 {}
N -500 330 -480 330 {}
N -480 330 -480 0 {}
N -500 590 -500 1000 {}
N -500 560 -480 560 {}
N -480 560 -480 620 {}
N -480 620 -500 620 {}
N -500 360 -500 450 {}
N -500 450 -500 530 {}
N -500 450 -300 450 {}
N -300 450 -200 450 {}
N -350 830 -350 1000 {}
N -350 800 -330 800 {}
N -330 800 -330 860 {}
N -330 860 -350 860 {}
N 0 560 0 640 {}
N 0 640 -350 640 {}
N -350 640 -350 770 {}
N -725 120 -725 0 {}
N -725 150 -705 150 {}
N -705 150 -705 0 {}
N -725 180 -725 260 {}
N -725 320 -725 400 {}
N -725 290 -705 290 {}
N -705 290 -705 150 {}
N -725 430 -705 430 {}
N -705 430 -705 290 {}
N -650 830 -650 1000 {}
N -650 800 -670 800 {}
N -670 800 -670 860 {}
N -670 860 -650 860 {}
N -850 830 -850 1000 {}
N -850 800 -830 800 {}
N -830 800 -830 860 {}
N -830 860 -850 860 {}
N -725 460 -725 560 {}
N -725 560 -650 560 {}
N -650 560 -600 560 {}
N -600 560 -560 560 {}
N -560 560 -540 560 {}
N -850 770 -850 560 {}
N -850 560 -725 560 {}
N -650 560 -650 770 {}
N -350 640 -580 640 {}
N -580 640 -580 800 {}
N -580 800 -610 800 {}
N -765 150 -765 290 {}
N -765 290 -765 430 {}
N -1400 300 -1400 0 {}
N -1400 330 -1380 330 {}
N -1380 330 -1380 0 {}
N -1400 590 -1400 1000 {}
N -1400 560 -1380 560 {}
N -1380 560 -1380 620 {}
N -1380 620 -1400 620 {}
N -1400 360 -1400 530 {}
N -1400 380 -560 380 {}
N -560 380 -560 330 {}
N -560 330 -540 330 {}
N -1440 330 -1440 560 {}
N -1700 500 -1500 500 {}
N -1500 450 -1440 450 {}
N -765 220 -1500 220 {}
N -1500 220 -1500 450 {}
N -1500 450 -1500 500 {}
N -1500 500 -1500 900 {}
N -1500 900 -900 900 {}
N -900 900 -900 800 {}
N -900 800 -890 800 {}
N -900 900 -400 900 {}
N -400 900 -400 800 {}
N -400 800 -390 800 {}
N -300 510 -300 1000 {}
N 340 560 340 1000 {}
N 800 780 800 1000 {}
N -600 620 -600 1000 {}
N 300 260 300 1000 {}
N 200 200 300 200 {}
N -1700 0 1720 0 {}
N -1700 1000 800 1000 {}
