v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopper} 40 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -220 0 1 {name=p1 lab=ap}
C {devices/iopin.sym} 40 -260 0 1 {name=p2 lab=an}
C {devices/iopin.sym} 1760 220 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} 1760 260 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} 40 40 0 0 {name=p5 lab=phi}
C {devices/ipin.sym} 40 -40 0 0 {name=p6 lab=phib}
C {devices/iopin.sym} 40 -320 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 320 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 1 0 {name=MN1
L=0.15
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
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 345 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -140 3 0 {name=MP1
L=0.15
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
T {conducts alone near vdd (x nodes), about 4 kOhm there} 345 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 1 0 {name=MN2
L=0.15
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
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 1545 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -140 3 0 {name=MP2
L=0.15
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
T {conducts alone near vdd (x nodes), about 4 kOhm there} 1545 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 1 0 {name=MN3
L=0.15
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
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 745 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -140 3 0 {name=MP3
L=0.15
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
T {conducts alone near vdd (x nodes), about 4 kOhm there} 745 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 1 0 {name=MN4
L=0.15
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
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 1145 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -140 3 0 {name=MP4
L=0.15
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
T {conducts alone near vdd (x nodes), about 4 kOhm there} 1145 -110 0 0 0.2 0.2 {}
N 40 -320 1500 -320 {}
N 40 320 1500 320 {}
N 300 -160 300 -320 {}
N 300 160 300 320 {}
N 700 -160 700 -320 {}
N 700 160 700 320 {}
N 1100 -160 1100 -320 {}
N 1100 160 1100 320 {}
N 1500 -160 1500 -320 {}
N 1500 160 1500 320 {}
N 270 -160 270 160 {}
N 330 -160 330 160 {}
N 670 -160 670 160 {}
N 730 -160 730 160 {}
N 1070 -160 1070 160 {}
N 1130 -160 1130 160 {}
N 1470 -160 1470 160 {}
N 1530 -160 1530 160 {}
N 40 -40 450 -40 {}
N 450 -40 450 0 {}
N 450 0 550 0 {}
N 550 0 550 40 {}
N 550 40 1250 40 {}
N 1250 40 1250 0 {}
N 1250 0 1350 0 {}
N 1350 0 1350 -40 {}
N 1350 -40 1500 -40 {}
N 40 40 500 40 {}
N 500 40 500 -40 {}
N 500 -40 1300 -40 {}
N 1300 -40 1300 40 {}
N 1300 40 1500 40 {}
N 300 -120 300 -40 {}
N 300 120 300 40 {}
N 700 -120 700 -40 {}
N 700 120 700 40 {}
N 1100 -120 1100 -40 {}
N 1100 120 1100 40 {}
N 1500 -120 1500 -40 {}
N 1500 120 1500 40 {}
N 40 -220 270 -220 {}
N 270 -220 270 -160 {}
N 270 -220 670 -220 {}
N 670 -220 670 -160 {}
N 40 -260 1070 -260 {}
N 1070 -260 1070 -220 {}
N 1070 -220 1070 -160 {}
N 1070 -220 1470 -220 {}
N 1470 -220 1470 -160 {}
N 330 160 330 220 {}
N 330 220 1130 220 {}
N 1130 160 1130 220 {}
N 1130 220 1760 220 {}
N 730 160 730 260 {}
N 730 260 1530 260 {}
N 1530 160 1530 260 {}
N 1530 260 1760 260 {}
