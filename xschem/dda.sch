v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a1}
C {devices/ipin.sym} -400 -30 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=a2}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=b2}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=y}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MB1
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=pb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {0.5 uA from the transconductor's bias diode} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MB2
L=16
W=16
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
C {devices/lab_pin.sym} 380 170 0 1 {name=l5 lab=rb}
C {devices/lab_pin.sym} 340 200 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 380 230 0 1 {name=l7 lab=pb}
C {devices/lab_pin.sym} 380 200 0 1 {name=l8 lab=vdd}
T {bias diode, density of the tails} 420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 200 0 0 {name=RB
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 720 230 0 1 {name=l10 lab=rb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l11 lab=vss}
T {0.15 V degeneration, half of a tail's} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MT3
L=16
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
C {devices/lab_pin.sym} 1100 170 0 1 {name=l12 lab=rt3}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l14 lab=vsn}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l15 lab=vdd}
T {0.75 uA into the sink diode} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 200 0 0 {name=RT3
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l17 lab=rt3}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l18 lab=vss}
T {0.15 V degeneration} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSD
L=16
W=8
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
C {devices/lab_pin.sym} 1820 170 0 1 {name=l19 lab=vsn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l20 lab=vsn}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l21 lab=rsd}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l22 lab=vss}
T {sink diode} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 420 0 0 {name=RSD
L=580
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 390 0 1 {name=l23 lab=rsd}
C {devices/lab_pin.sym} 0 450 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 420 0 0 {name=l25 lab=vss}
T {0.1 V degeneration of the sinks} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 420 0 0 {name=MT4
L=16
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
C {devices/lab_pin.sym} 380 390 0 1 {name=l26 lab=rt4}
C {devices/lab_pin.sym} 340 420 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 380 450 0 1 {name=l28 lab=vcn}
C {devices/lab_pin.sym} 380 420 0 1 {name=l29 lab=vdd}
T {0.25 uA into the cascode bias} 420 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 420 0 0 {name=RT4
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 390 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 720 450 0 1 {name=l31 lab=rt4}
C {devices/lab_pin.sym} 700 420 0 0 {name=l32 lab=vss}
T {0.15 V degeneration} 780 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 420 0 0 {name=MCD1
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
C {devices/lab_pin.sym} 1100 390 0 1 {name=l33 lab=vcn}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l36 lab=vss}
N 1100 450 1100 490 {lab=vcnm}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MCD2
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
C {devices/lab_pin.sym} 1060 520 0 0 {name=l34b lab=vcn}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l36b lab=vss}
T {two 1/20 in series, because the 0.42 um bin has a negative pclm at ss} 1140 560 0 0 0.2 0.2 {}
T {cascode bias, holds the fold nodes near 0.3 V} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 420 0 0 {name=MT5
L=16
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
C {devices/lab_pin.sym} 1460 390 0 1 {name=l37 lab=rt5}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l39 lab=vcn2}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l40 lab=vdd}
T {0.25 uA into the output sink diode} 1500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 420 0 0 {name=RT5
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 390 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l42 lab=rt5}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l43 lab=vss}
T {0.15 V degeneration} 1860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN2D
L=16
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
C {devices/lab_pin.sym} 20 610 0 1 {name=l44 lab=vcn2}
C {devices/lab_pin.sym} -20 640 0 0 {name=l45 lab=vcn2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l47 lab=vss}
T {output sink diode} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 640 0 0 {name=MT1A
L=16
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
C {devices/lab_pin.sym} 380 610 0 1 {name=l48 lab=r1a}
C {devices/lab_pin.sym} 340 640 0 0 {name=l49 lab=pb}
C {devices/lab_pin.sym} 380 670 0 1 {name=l50 lab=s1a}
C {devices/lab_pin.sym} 380 640 0 1 {name=l51 lab=vdd}
T {0.25 uA split tail, 128 um2 against offset} 420 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 640 0 0 {name=MT1B
L=16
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
C {devices/lab_pin.sym} 740 610 0 1 {name=l52 lab=r1b}
C {devices/lab_pin.sym} 700 640 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 740 670 0 1 {name=l54 lab=s1b}
C {devices/lab_pin.sym} 740 640 0 1 {name=l55 lab=vdd}
T {0.25 uA split tail, 128 um2 against offset} 780 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 640 0 0 {name=MT2A
L=16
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
C {devices/lab_pin.sym} 1100 610 0 1 {name=l56 lab=r2a}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l57 lab=pb}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l58 lab=s2a}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l59 lab=vdd}
T {0.25 uA split tail, 128 um2 against offset} 1140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 640 0 0 {name=MT2B
L=16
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
C {devices/lab_pin.sym} 1460 610 0 1 {name=l60 lab=r2b}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l62 lab=s2b}
C {devices/lab_pin.sym} 1460 640 0 1 {name=l63 lab=vdd}
T {0.25 uA split tail, 128 um2 against offset} 1500 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 640 0 0 {name=RT1A
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 610 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l65 lab=r1a}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l66 lab=vss}
T {0.15 V degeneration, divides the tail mismatch} 1860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 860 0 0 {name=RT1B
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 830 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 0 890 0 1 {name=l68 lab=r1b}
C {devices/lab_pin.sym} -20 860 0 0 {name=l69 lab=vss}
T {0.15 V degeneration, divides the tail mismatch} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 860 0 0 {name=RT2A
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 830 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 360 890 0 1 {name=l71 lab=r2a}
C {devices/lab_pin.sym} 340 860 0 0 {name=l72 lab=vss}
T {0.15 V degeneration, divides the tail mismatch} 420 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 860 0 0 {name=RT2B
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 830 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 720 890 0 1 {name=l74 lab=r2b}
C {devices/lab_pin.sym} 700 860 0 0 {name=l75 lab=vss}
T {0.15 V degeneration, divides the tail mismatch} 780 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 860 0 0 {name=RD1
L=1440
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l76 lab=s1a}
C {devices/lab_pin.sym} 1080 890 0 1 {name=l77 lab=s1b}
C {devices/lab_pin.sym} 1060 860 0 0 {name=l78 lab=vss}
T {1.6 MOhm, linear over +-0.4 V} 1140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 860 0 0 {name=RD2
L=1440
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 830 0 1 {name=l79 lab=s2a}
C {devices/lab_pin.sym} 1440 890 0 1 {name=l80 lab=s2b}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l81 lab=vss}
T {1.6 MOhm, linear over +-0.4 V} 1500 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 860 0 0 {name=M1A
L=12
W=12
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
C {devices/lab_pin.sym} 1820 830 0 1 {name=l82 lab=s1a}
C {devices/lab_pin.sym} 1780 860 0 0 {name=l83 lab=a1}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l84 lab=fa}
C {devices/lab_pin.sym} 1820 860 0 1 {name=l85 lab=s1a}
T {own well, no body effect, 144 um2 against offset} 1860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1080 0 0 {name=M1B
L=12
W=12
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
C {devices/lab_pin.sym} 20 1050 0 1 {name=l86 lab=s1b}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l87 lab=b1}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l88 lab=fb}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l89 lab=s1b}
T {own well, no body effect, 144 um2 against offset} 60 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1080 0 0 {name=M2A
L=12
W=12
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
C {devices/lab_pin.sym} 380 1050 0 1 {name=l90 lab=s2a}
C {devices/lab_pin.sym} 340 1080 0 0 {name=l91 lab=a2}
C {devices/lab_pin.sym} 380 1110 0 1 {name=l92 lab=fa}
C {devices/lab_pin.sym} 380 1080 0 1 {name=l93 lab=s2a}
T {own well, no body effect, 144 um2 against offset} 420 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1080 0 0 {name=M2B
L=12
W=12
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
C {devices/lab_pin.sym} 740 1050 0 1 {name=l94 lab=s2b}
C {devices/lab_pin.sym} 700 1080 0 0 {name=l95 lab=b2}
C {devices/lab_pin.sym} 740 1110 0 1 {name=l96 lab=fb}
C {devices/lab_pin.sym} 740 1080 0 1 {name=l97 lab=s2b}
T {own well, no body effect, 144 um2 against offset} 780 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1080 0 0 {name=MSA
L=16
W=8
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
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l98 lab=fa}
C {devices/lab_pin.sym} 1060 1080 0 0 {name=l99 lab=vsn}
C {devices/lab_pin.sym} 1100 1110 0 1 {name=l100 lab=rsa}
C {devices/lab_pin.sym} 1100 1080 0 1 {name=l101 lab=vss}
T {0.75 uA fold sink} 1140 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1080 0 0 {name=MSB
L=16
W=8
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
C {devices/lab_pin.sym} 1460 1050 0 1 {name=l102 lab=fb}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l103 lab=vsn}
C {devices/lab_pin.sym} 1460 1110 0 1 {name=l104 lab=rsb}
C {devices/lab_pin.sym} 1460 1080 0 1 {name=l105 lab=vss}
T {0.75 uA fold sink} 1500 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1080 0 0 {name=RSA
L=580
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1050 0 1 {name=l106 lab=rsa}
C {devices/lab_pin.sym} 1800 1110 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1780 1080 0 0 {name=l108 lab=vss}
T {0.1 V degeneration, wide for matching} 1860 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1300 0 0 {name=RSB
L=580
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l109 lab=rsb}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l111 lab=vss}
T {0.1 V degeneration, wide for matching} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=MCA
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
C {devices/lab_pin.sym} 380 1270 0 1 {name=l112 lab=ca}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l113 lab=vcn}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l114 lab=fa}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l115 lab=vss}
T {fold cascode} 420 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MCB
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
C {devices/lab_pin.sym} 740 1270 0 1 {name=l116 lab=cb}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l117 lab=vcn}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l118 lab=fb}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l119 lab=vss}
T {fold cascode} 780 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1300 0 0 {name=MPA
L=8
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
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l120 lab=rpa}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l121 lab=ca}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l122 lab=ca}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l123 lab=vdd}
T {mirror diode, 0.25 uA} 1140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1300 0 0 {name=MPB
L=8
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
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l124 lab=rpb}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l125 lab=ca}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l126 lab=cb}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l127 lab=vdd}
T {mirror output} 1500 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1300 0 0 {name=RPA
L=2600
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=l129 lab=rpa}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l130 lab=vss}
T {0.15 V degeneration} 1860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1520 0 0 {name=RPB
L=2600
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l132 lab=rpb}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l133 lab=vss}
T {0.15 V degeneration} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1520 0 0 {name=MP2
L=8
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
C {devices/lab_pin.sym} 380 1490 0 1 {name=l134 lab=rp2}
C {devices/lab_pin.sym} 340 1520 0 0 {name=l135 lab=cb}
C {devices/lab_pin.sym} 380 1550 0 1 {name=l136 lab=y}
C {devices/lab_pin.sym} 380 1520 0 1 {name=l137 lab=vdd}
T {copy of the mirror, 0.25 uA at balance} 420 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 1520 0 0 {name=RP2
L=2600
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 1490 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 720 1550 0 1 {name=l139 lab=rp2}
C {devices/lab_pin.sym} 700 1520 0 0 {name=l140 lab=vss}
T {0.15 V degeneration} 780 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1520 0 0 {name=MN2
L=16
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
C {devices/lab_pin.sym} 1100 1490 0 1 {name=l141 lab=y}
C {devices/lab_pin.sym} 1060 1520 0 0 {name=l142 lab=vcn2}
C {devices/lab_pin.sym} 1100 1550 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1100 1520 0 1 {name=l144 lab=vss}
T {0.25 uA output sink} 1140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1520 0 0 {name=RZ
L=1440
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1490 0 1 {name=l145 lab=cb}
C {devices/lab_pin.sym} 1440 1550 0 1 {name=l146 lab=z}
C {devices/lab_pin.sym} 1420 1520 0 0 {name=l147 lab=vss}
T {zero against the output pole} 1500 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1520 0 0 {name=CC model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1490 0 1 {name=l148 lab=z}
C {devices/lab_pin.sym} 1800 1550 0 1 {name=l149 lab=y}
T {6 pF, 30 kHz so the chop square is averaged} 1860 1560 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1740 0 0 {name=Cw_fa
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l150 lab=fa}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l151 lab=vss}
T {wire load estimate} 60 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1740 0 0 {name=Cw_fb
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 1710 0 1 {name=l152 lab=fb}
C {devices/lab_pin.sym} 360 1770 0 1 {name=l153 lab=vss}
T {wire load estimate} 420 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1740 0 0 {name=Cw_cb
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1710 0 1 {name=l154 lab=cb}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l155 lab=vss}
T {wire load estimate} 780 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 1740 0 0 {name=Cw_y
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 1710 0 1 {name=l156 lab=y}
C {devices/lab_pin.sym} 1080 1770 0 1 {name=l157 lab=vss}
T {wire load estimate} 1140 1780 0 0 0.2 0.2 {}
