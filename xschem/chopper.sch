v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopper} 40 20 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} 40 130 0 0 {name=p2 lab=an}
C {devices/iopin.sym} 40 160 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} 40 190 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} 40 220 0 0 {name=p5 lab=phi}
C {devices/ipin.sym} 40 250 0 0 {name=p6 lab=phib}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 310 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MP1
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
C {devices/lab_pin.sym} 540 230 0 0 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 540 170 0 0 {name=l7 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {conducts alone near vdd (x nodes), about 4 kOhm there} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 860 170 0 0 {name=l9 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 860 230 0 0 {name=l11 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 860 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MP2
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
C {devices/lab_pin.sym} 1180 230 0 0 {name=l13 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l14 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l15 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {conducts alone near vdd (x nodes), about 4 kOhm there} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1500 170 0 0 {name=l17 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l18 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l19 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1820 230 0 0 {name=l21 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l22 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l23 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {conducts alone near vdd (x nodes), about 4 kOhm there} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MN4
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
C {devices/lab_pin.sym} 220 390 0 0 {name=l25 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 180 420 0 0 {name=l26 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 220 450 0 0 {name=l27 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 220 420 0 0 {name=l28 sig_type=std_logic lab=vss}
T {minimum length, 0.3 kOhm on at 0.3 V for low noise} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=MP4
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
C {devices/lab_pin.sym} 540 450 0 0 {name=l29 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 500 420 0 0 {name=l30 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 540 390 0 0 {name=l31 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 540 420 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {conducts alone near vdd (x nodes), about 4 kOhm there} 560 460 0 0 0.2 0.2 {}
