v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback buffer} 40 20 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 100 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 130 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 40 160 0 0 {name=p3 lab=ra}
C {devices/iopin.sym} 40 190 0 0 {name=p4 lab=rb}
C {devices/ipin.sym} 40 220 0 0 {name=p5 lab=ka}
C {devices/ipin.sym} 40 250 0 0 {name=p6 lab=kb}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=xp}
C {devices/iopin.sym} 40 310 0 0 {name=p8 lab=xn}
C {devices/ipin.sym} 40 340 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} 40 370 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB0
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1 uA diode, long for low sink noise} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MB1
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
C {devices/lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 uA into the tail diode} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 200 0 0 {name=MB3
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
C {devices/lab_pin.sym} 860 230 0 0 {name=l9 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 860 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {1 uA into the cascode diode} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 200 0 0 {name=MB4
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
C {devices/lab_pin.sym} 1180 170 0 0 {name=l13 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l14 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l15 sig_type=std_logic lab=rcasc}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {sink cascode replica at 1 uA} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 200 0 0 {name=RCS
L=178.7
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l17 sig_type=std_logic lab=rcasc}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {200 kOhm gives the sinks 0.2 V at 1 uA, 0.16 V at ss} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1820 230 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {tail diode, 0.09 V overdrive for ss headroom} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MTA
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
C {devices/lab_pin.sym} 220 450 0 0 {name=l24 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 180 420 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 390 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 420 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {2 uA tail, 2x the diode} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 420 0 0 {name=MIA1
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
C {devices/lab_pin.sym} 540 450 0 0 {name=l28 sig_type=std_logic lab=mirrora}
C {devices/lab_pin.sym} 500 420 0 0 {name=l29 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 540 390 0 0 {name=l30 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 540 420 0 0 {name=l31 sig_type=std_logic lab=taila}
T {flipped gate under 6 fF, offset and noise divided by the gain} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 420 0 0 {name=MIA2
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
C {devices/lab_pin.sym} 860 450 0 0 {name=l32 sig_type=std_logic lab=drivea}
C {devices/lab_pin.sym} 820 420 0 0 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 860 390 0 0 {name=l34 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 860 420 0 0 {name=l35 sig_type=std_logic lab=taila}
T {flipped gate under 6 fF, offset and noise divided by the gain} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 0 {name=MLA1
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
C {devices/lab_pin.sym} 1180 390 0 0 {name=l36 sig_type=std_logic lab=mirrora}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l37 sig_type=std_logic lab=mirrora}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l39 sig_type=std_logic lab=vss}
T {1 uA load} 1200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 420 0 0 {name=MLA2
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
C {devices/lab_pin.sym} 1500 390 0 0 {name=l40 sig_type=std_logic lab=drivea}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l41 sig_type=std_logic lab=mirrora}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l43 sig_type=std_logic lab=vss}
T {1 uA load} 1520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 420 0 0 {name=MFA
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
C {devices/lab_pin.sym} 1820 450 0 0 {name=l44 sig_type=std_logic lab=gatea}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {4 uA second-stage load, so the pass gate does not slew into the larger Miller capacitor} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MDA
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
C {devices/lab_pin.sym} 220 610 0 0 {name=l48 sig_type=std_logic lab=gatea}
C {devices/lab_pin.sym} 180 640 0 0 {name=l49 sig_type=std_logic lab=drivea}
C {devices/lab_pin.sym} 220 670 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l51 sig_type=std_logic lab=vss}
T {second stage at the load density, no systematic offset} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 640 0 0 {name=RZA
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 610 0 0 {name=l52 sig_type=std_logic lab=drivea}
C {devices/lab_pin.sym} 520 670 0 0 {name=l53 sig_type=std_logic lab=zeroa}
C {devices/lab_pin.sym} 500 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {100 kOhm moves the Miller zero left} 550 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 640 0 0 {name=CCA model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 610 0 0 {name=l55 sig_type=std_logic lab=gatea}
C {devices/lab_pin.sym} 840 670 0 0 {name=l56 sig_type=std_logic lab=zeroa}
T {0.49 pF Miller capacitance, slow enough that the chop-edge loss tracks the input buffer} 870 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 640 0 0 {name=MPA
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
C {devices/lab_pin.sym} 1180 610 0 0 {name=l57 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l58 sig_type=std_logic lab=gatea}
C {devices/lab_pin.sym} 1180 670 0 0 {name=l59 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1.5 uA weak inversion, long for output resistance at x} 1200 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 640 0 0 {name=MCA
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
C {devices/lab_pin.sym} 1500 610 0 0 {name=l61 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l62 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l63 sig_type=std_logic lab=sinka}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l64 sig_type=std_logic lab=vss}
T {sink cascode, keeps the R2-end conductance far below 1/R2} 1520 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MSA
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
C {devices/lab_pin.sym} 1820 610 0 0 {name=l65 sig_type=std_logic lab=sinka}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1.5 uA R2-end sink, 0.12 V overdrive under its cascode} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 860 0 0 {name=MTB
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
C {devices/lab_pin.sym} 1180 890 0 0 {name=l75 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l76 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {2 uA tail, 2x the diode} 1200 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 860 0 0 {name=MIB1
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
C {devices/lab_pin.sym} 1500 890 0 0 {name=l79 sig_type=std_logic lab=mirrorb}
C {devices/lab_pin.sym} 1460 860 0 0 {name=l80 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l81 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 1500 860 0 0 {name=l82 sig_type=std_logic lab=tailb}
T {flipped gate under 6 fF, offset and noise divided by the gain} 1520 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 860 0 0 {name=MIB2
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
C {devices/lab_pin.sym} 1820 890 0 0 {name=l83 sig_type=std_logic lab=driveb}
C {devices/lab_pin.sym} 1780 860 0 0 {name=l84 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l85 sig_type=std_logic lab=tailb}
C {devices/lab_pin.sym} 1820 860 0 0 {name=l86 sig_type=std_logic lab=tailb}
T {flipped gate under 6 fF, offset and noise divided by the gain} 1840 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1080 0 0 {name=MLB1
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
C {devices/lab_pin.sym} 220 1050 0 0 {name=l87 sig_type=std_logic lab=mirrorb}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l88 sig_type=std_logic lab=mirrorb}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l90 sig_type=std_logic lab=vss}
T {1 uA load} 240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1080 0 0 {name=MLB2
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
C {devices/lab_pin.sym} 540 1050 0 0 {name=l91 sig_type=std_logic lab=driveb}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l92 sig_type=std_logic lab=mirrorb}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l94 sig_type=std_logic lab=vss}
T {1 uA load} 560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1080 0 0 {name=MFB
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
C {devices/lab_pin.sym} 860 1110 0 0 {name=l95 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l96 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 860 1050 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1080 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {4 uA second-stage load, so the pass gate does not slew into the larger Miller capacitor} 880 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1080 0 0 {name=MDB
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
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l99 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l100 sig_type=std_logic lab=driveb}
C {devices/lab_pin.sym} 1180 1110 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l102 sig_type=std_logic lab=vss}
T {second stage at the load density, no systematic offset} 1200 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 1080 0 0 {name=RZB
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l103 sig_type=std_logic lab=driveb}
C {devices/lab_pin.sym} 1480 1110 0 0 {name=l104 sig_type=std_logic lab=zerob}
C {devices/lab_pin.sym} 1460 1080 0 0 {name=l105 sig_type=std_logic lab=vss}
T {100 kOhm moves the Miller zero left} 1510 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1080 0 0 {name=CCB model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1050 0 0 {name=l106 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 1800 1110 0 0 {name=l107 sig_type=std_logic lab=zerob}
T {0.49 pF Miller capacitance, slow enough that the chop-edge loss tracks the input buffer} 1830 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MPB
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
C {devices/lab_pin.sym} 220 1270 0 0 {name=l108 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l109 sig_type=std_logic lab=gateb}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l110 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l111 sig_type=std_logic lab=vss}
T {1.5 uA weak inversion, long for output resistance at x} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1300 0 0 {name=MCB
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
C {devices/lab_pin.sym} 540 1270 0 0 {name=l112 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l113 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l114 sig_type=std_logic lab=sinkb}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l115 sig_type=std_logic lab=vss}
T {sink cascode, keeps the R2-end conductance far below 1/R2} 560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MSB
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
C {devices/lab_pin.sym} 860 1270 0 0 {name=l116 sig_type=std_logic lab=sinkb}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l117 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l119 sig_type=std_logic lab=vss}
T {1.5 uA R2-end sink, 0.12 V overdrive under its cascode} 880 1340 0 0 0.2 0.2 {}
