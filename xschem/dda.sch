v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Translator} -2350 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -2200 440 0 0 {name=p1 lab=a1}
C {devices/ipin.sym} -2200 480 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -2200 500 0 0 {name=p3 lab=a2}
C {devices/ipin.sym} -2200 520 0 0 {name=p4 lab=b2}
C {devices/opin.sym} 3150 450 0 0 {name=p5 lab=y}
C {devices/ipin.sym} -2200 720 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -2350 0 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -2350 990 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1920 720 0 0 {name=MB1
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
T {0.5 uA from the transconductor's bias diode} -1860 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1880 240 0 1 {name=MB2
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
T {bias diode, density of the tails} -1940 295 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1900 100 0 1 {name=RB
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration, half of a tail's} -2010 95 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1470 240 0 0 {name=MT3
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
T {0.75 uA into the sink diode} -1410 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1450 100 0 0 {name=RT3
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration} -1340 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1470 720 0 0 {name=MSD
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
T {sink diode} -1360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1450 840 0 0 {name=RSD
L=580
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {0.1 V degeneration of the sinks} -1420 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1020 240 0 0 {name=MT4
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
T {0.25 uA into the cascode bias} -960 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1000 100 0 0 {name=RT4
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration} -890 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 720 0 0 {name=MCD1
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
C {sky130_fd_pr/nfet_01v8.sym} -1020 840 0 0 {name=MCD2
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
T {two 1/20 in series, because the 0.42 um bin has a negative pclm at ss} -910 860 0 0 0.2 0.2 {}
T {cascode bias, holds the fold nodes near 0.3 V} -910 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 240 0 0 {name=MT5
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
T {0.25 uA into the output sink diode} 2140 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 100 0 0 {name=RT5
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration} 2210 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 720 0 0 {name=MN2D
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
T {output sink diode} 2140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 240 0 1 {name=MT1A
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
T {0.25 uA split tail, 128 um2 against offset} 100 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 240 0 0 {name=MT1B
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
T {0.25 uA split tail, 128 um2 against offset} 490 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 240 0 1 {name=MT2A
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
T {0.25 uA split tail, 128 um2 against offset} 1000 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1330 240 0 0 {name=MT2B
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
T {0.25 uA split tail, 128 um2 against offset} 1390 278 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 1 {name=RT1A
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration, divides the tail mismatch} 110 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 100 0 0 {name=RT1B
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration, divides the tail mismatch} 560 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 100 0 1 {name=RT2A
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration, divides the tail mismatch} 1010 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 100 0 0 {name=RT2B
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {0.15 V degeneration, divides the tail mismatch} 1460 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 225 340 3 0 {name=RD1
L=1440
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {1.6 MOhm, linear over +-0.4 V} 135 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1125 340 3 0 {name=RD2
L=1440
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {1.6 MOhm, linear over +-0.4 V} 1035 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 440 0 0 {name=M1A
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
T {own well, no body effect, 144 um2 against offset} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 470 440 0 1 {name=M1B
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
T {own well, no body effect, 144 um2 against offset} 530 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 440 0 0 {name=M2A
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
T {own well, no body effect, 144 um2 against offset} 940 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1370 440 0 1 {name=M2B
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
T {own well, no body effect, 144 um2 against offset} 1690 600 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -330 720 0 1 {name=MSA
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
T {0.75 uA fold sink} -390 775 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MSB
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
T {0.75 uA fold sink} 1740 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -350 840 0 0 {name=RSA
L=580
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {0.1 V degeneration, wide for matching} -380 885 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 840 0 1 {name=RSB
L=580
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {0.1 V degeneration, wide for matching} 1730 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -330 360 0 1 {name=MCA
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
T {fold cascode} -390 415 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=MCB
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
T {fold cascode} 1740 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -330 240 0 1 {name=MPA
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
T {mirror diode, 0.25 uA} -390 295 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 240 0 0 {name=MPB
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
T {mirror output} 1740 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -350 100 0 1 {name=RPA
L=2600
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {0.15 V degeneration} -460 95 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 100 0 0 {name=RPB
L=2600
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {0.15 V degeneration} 1810 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 240 0 0 {name=MP2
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
T {copy of the mirror, 0.25 uA at balance} 2840 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 100 0 0 {name=RP2
L=2600
model=res_high_po_1p41
spiceprefix=X
mult=1}
T {0.15 V degeneration} 2910 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 720 0 0 {name=MN2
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
T {0.25 uA output sink} 2840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2350 400 0 0 {name=RZ
L=1440
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {zero against the output pole} 2380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 500 0 0 {name=CC model=cap_mim_m3_1 W=55 L=55 MF=1 spiceprefix=X}
T {6 pF, 30 kHz so the chop square is averaged} 2460 505 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 570 0 0 {name=Cw_fa
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} -180 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 610 0 0 {name=Cw_fb
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 1320 660 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 350 0 0 {name=Cw_cb
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 2180 400 0 1 0.2 0.2 {}
C {devices/capa.sym} 3000 480 0 0 {name=Cw_y
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load estimate} 3020 530 0 0 0.2 0.2 {}
N -1900 70 -1900 0 {}
N -1880 100 -1880 150 {}
N -1900 240 -1920 240 {}
N -1920 240 -1920 0 {}
N -1900 130 -1900 210 {}
N -1860 240 -1860 180 {}
N -1900 270 -1900 290 {}
N -1900 290 -1840 290 {}
N -1840 290 -1840 180 {}
N -1900 290 -1900 690 {}
N -1900 750 -1900 990 {}
N -1900 720 -1880 720 {}
N -1880 720 -1880 780 {}
N -1880 780 -1900 780 {}
N -2200 720 -1940 720 {}
N -1450 70 -1450 0 {}
N -1470 100 -1470 150 {}
N -1450 240 -1430 240 {}
N -1430 240 -1430 0 {}
N -1450 130 -1450 210 {}
N -1490 240 -1490 180 {}
N -1450 270 -1450 690 {}
N -1450 680 -1510 680 {}
N -1510 680 -1510 720 {}
N -1510 720 -1490 720 {}
N -1450 720 -1430 720 {}
N -1430 720 -1430 990 {}
N -1450 750 -1450 810 {}
N -1450 870 -1450 990 {}
N -1470 840 -1470 990 {}
N -1000 70 -1000 0 {}
N -1020 100 -1020 150 {}
N -1000 240 -980 240 {}
N -980 240 -980 0 {}
N -1000 130 -1000 210 {}
N -1040 240 -1040 180 {}
N -1000 270 -1000 690 {}
N -1000 750 -1000 810 {}
N -1000 870 -1000 990 {}
N -1000 680 -1040 680 {}
N -1040 680 -1040 720 {}
N -1040 720 -1040 840 {}
N -1000 720 -980 720 {}
N -980 720 -980 840 {}
N -1000 840 -980 840 {}
N -980 840 -980 990 {}
N -350 70 -350 0 {}
N -330 100 -330 150 {}
N -350 240 -370 240 {}
N -370 240 -370 0 {}
N -350 130 -350 210 {}
N -350 270 -350 330 {}
N -350 360 -370 360 {}
N -370 360 -370 720 {}
N -350 720 -370 720 {}
N -370 720 -370 840 {}
N -370 840 -370 990 {}
N -350 750 -350 810 {}
N -350 870 -350 990 {}
N 1700 70 1700 0 {}
N 1680 100 1680 150 {}
N 1700 240 1720 240 {}
N 1720 240 1720 0 {}
N 1700 130 1700 210 {}
N 1700 270 1700 330 {}
N 1700 360 1720 360 {}
N 1720 360 1720 720 {}
N 1700 720 1720 720 {}
N 1720 720 1720 840 {}
N 1720 840 1720 990 {}
N 1700 750 1700 810 {}
N 1700 870 1700 990 {}
N -350 390 -350 540 {}
N -350 540 -350 690 {}
N 1700 390 1700 580 {}
N 1700 580 1700 690 {}
N -350 280 -290 280 {}
N -290 280 -290 240 {}
N -290 240 -310 240 {}
N -290 240 -290 50 {}
N -290 50 1640 50 {}
N 1640 50 1640 240 {}
N 1640 240 1660 240 {}
N 0 70 0 0 {}
N 20 100 20 150 {}
N 0 240 -20 240 {}
N -20 240 -20 0 {}
N 0 130 0 210 {}
N 40 240 40 180 {}
N 0 270 0 340 {}
N 0 340 0 410 {}
N 0 440 20 440 {}
N 20 440 20 380 {}
N 20 380 0 380 {}
N 450 70 450 0 {}
N 430 100 430 150 {}
N 450 240 470 240 {}
N 470 240 470 0 {}
N 450 130 450 210 {}
N 410 240 410 180 {}
N 450 270 450 340 {}
N 450 340 450 410 {}
N 450 440 430 440 {}
N 430 440 430 380 {}
N 430 380 450 380 {}
N 900 70 900 0 {}
N 920 100 920 150 {}
N 900 240 880 240 {}
N 880 240 880 0 {}
N 900 130 900 210 {}
N 940 240 940 180 {}
N 900 270 900 340 {}
N 900 340 900 410 {}
N 900 440 920 440 {}
N 920 440 920 380 {}
N 920 380 900 380 {}
N 1350 70 1350 0 {}
N 1330 100 1330 150 {}
N 1350 240 1370 240 {}
N 1370 240 1370 0 {}
N 1350 130 1350 210 {}
N 1310 240 1310 180 {}
N 1350 270 1350 340 {}
N 1350 340 1350 410 {}
N 1350 440 1330 440 {}
N 1330 440 1330 380 {}
N 1330 380 1350 380 {}
N 0 340 195 340 {}
N 255 340 450 340 {}
N 225 360 225 990 {}
N 900 340 1095 340 {}
N 1155 340 1350 340 {}
N 1125 360 1125 990 {}
N 0 470 0 540 {}
N 900 470 900 540 {}
N 900 540 -200 540 {}
N -200 540 -350 540 {}
N 450 470 450 580 {}
N 450 580 1300 580 {}
N 1300 580 1700 580 {}
N 1350 470 1350 580 {}
N -2200 440 -40 440 {}
N -2200 480 510 480 {}
N 510 480 510 440 {}
N 510 440 490 440 {}
N -2200 500 840 500 {}
N 840 500 840 440 {}
N 840 440 860 440 {}
N -2200 520 1410 520 {}
N 1410 520 1410 440 {}
N 1410 440 1390 440 {}
N -1860 180 2060 180 {}
N -1450 660 1660 660 {}
N 1660 660 1660 720 {}
N -310 660 -310 720 {}
N -1000 300 1660 300 {}
N 1660 300 1660 360 {}
N -310 300 -310 360 {}
N 2100 70 2100 0 {}
N 2080 100 2080 150 {}
N 2100 240 2120 240 {}
N 2120 240 2120 0 {}
N 2100 130 2100 210 {}
N 2060 240 2060 180 {}
N 2100 270 2100 690 {}
N 2100 670 2060 670 {}
N 2060 670 2060 720 {}
N 2100 750 2100 990 {}
N 2100 720 2120 720 {}
N 2120 720 2120 780 {}
N 2120 780 2100 780 {}
N 2800 70 2800 0 {}
N 2780 100 2780 150 {}
N 2800 240 2820 240 {}
N 2820 240 2820 0 {}
N 2800 130 2800 210 {}
N 2800 270 2800 690 {}
N 2800 750 2800 990 {}
N 2800 720 2820 720 {}
N 2820 720 2820 780 {}
N 2820 780 2800 780 {}
N 2100 640 2740 640 {}
N 2740 640 2740 720 {}
N 2740 720 2760 720 {}
N 1700 320 2200 320 {}
N 2200 320 2740 320 {}
N 2740 320 2740 240 {}
N 2740 240 2760 240 {}
N 2350 320 2350 370 {}
N 2330 400 2330 990 {}
N 2350 430 2350 470 {}
N 2350 530 2350 560 {}
N 2350 560 2800 560 {}
N 2800 450 3000 450 {}
N 3000 450 3150 450 {}
N -200 600 -200 990 {}
N 1300 640 1300 990 {}
N 2200 380 2200 990 {}
N 3000 510 3000 990 {}
N -2350 0 2820 0 {}
N -2350 990 3000 990 {}
N -2250 990 -2250 150 {}
N -2250 150 2780 150 {}
