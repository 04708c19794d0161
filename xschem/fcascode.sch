v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode output stage} 40 20 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} 40 130 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} 40 160 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} 40 190 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} 40 220 0 0 {name=p5 lab=mp}
C {devices/iopin.sym} 40 250 0 0 {name=p6 lab=mn}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=np}
C {devices/iopin.sym} 40 310 0 0 {name=p8 lab=nn}
C {devices/iopin.sym} 40 340 0 0 {name=p9 lab=outp}
C {devices/iopin.sym} 40 370 0 0 {name=p10 lab=outn}
C {devices/ipin.sym} 40 400 0 0 {name=p11 lab=vcmfb}
C {devices/ipin.sym} 40 430 0 0 {name=p12 lab=ibias}
C {devices/iopin.sym} 40 460 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 40 490 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB0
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1 uA diode} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MB1
L=4
W=16
nf=8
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
C {devices/lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 uA into the top diode, large for top-source matching} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MB2
L=4
W=4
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
C {devices/lab_pin.sym} 860 170 0 0 {name=l9 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 860 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {0.5 uA into the cascode diode} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MB3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {top diode, 0.18 V overdrive, 32 um2 so the top sources track the sinks} 1200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 200 0 0 {name=RCP
L=538
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l18 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {600 kOhm at 0.5 uA sets x near vdd - 0.25 V} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MB4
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
C {devices/lab_pin.sym} 1820 230 0 0 {name=l20 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l22 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {cascode replica at 0.5 uA} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MB5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 450 0 0 {name=l24 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 180 420 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 390 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 420 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {0.5 uA into the NMOS cascode diode} 240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 420 0 0 {name=MB6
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
C {devices/lab_pin.sym} 540 390 0 0 {name=l28 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 500 420 0 0 {name=l29 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 540 450 0 0 {name=l30 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 540 420 0 0 {name=l31 sig_type=std_logic lab=vss}
T {NMOS cascode replica at 0.5 uA} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 420 0 0 {name=RCN
L=268
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 390 0 0 {name=l32 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 840 450 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 sig_type=std_logic lab=vss}
T {300 kOhm at 0.5 uA gives the sinks 0.15 V} 870 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 420 0 0 {name=MTP
L=4
W=34
nf=17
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
C {devices/lab_pin.sym} 1180 450 0 0 {name=l35 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 390 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {8.5 uA top source, strong inversion for low noise} 1200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 420 0 0 {name=MCP
L=2
W=64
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
C {devices/lab_pin.sym} 1500 450 0 0 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l40 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l41 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {2 uA PMOS cascode, 128 um2 against residual offset} 1520 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 420 0 0 {name=MNP
L=2
W=64
nf=8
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
C {devices/lab_pin.sym} 1820 390 0 0 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l44 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l45 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l46 sig_type=std_logic lab=vss}
T {2 uA NMOS cascode, lvt, 128 um2 against residual offset} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MFP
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
C {devices/lab_pin.sym} 220 610 0 0 {name=l47 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 180 640 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 670 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1 uA fixed part of the output sink, half, so the common mode can move it either way by 1 uA} 240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MKP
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
C {devices/lab_pin.sym} 540 610 0 0 {name=l51 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 500 640 0 0 {name=l52 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 540 670 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {1 uA common-mode controlled part, as large as the fixed part} 560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MTN
L=4
W=34
nf=17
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
C {devices/lab_pin.sym} 860 670 0 0 {name=l55 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 820 640 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 610 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 640 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {8.5 uA top source, strong inversion for low noise} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 640 0 0 {name=MCN
L=2
W=64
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
C {devices/lab_pin.sym} 1180 670 0 0 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l60 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 610 0 0 {name=l61 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {2 uA PMOS cascode, 128 um2 against residual offset} 1200 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 640 0 0 {name=MNN
L=2
W=64
nf=8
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
C {devices/lab_pin.sym} 1500 610 0 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l64 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1500 670 0 0 {name=l65 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l66 sig_type=std_logic lab=vss}
T {2 uA NMOS cascode, lvt, 128 um2 against residual offset} 1520 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MFN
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
C {devices/lab_pin.sym} 1820 610 0 0 {name=l67 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l68 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l70 sig_type=std_logic lab=vss}
T {1 uA fixed part of the output sink, half, so the common mode can move it either way by 1 uA} 1840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 860 0 0 {name=MKN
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
C {devices/lab_pin.sym} 220 830 0 0 {name=l71 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 180 860 0 0 {name=l72 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 220 890 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 860 0 0 {name=l74 sig_type=std_logic lab=vss}
T {1 uA common-mode controlled part, as large as the fixed part} 240 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 860 0 0 {name=Cw_xp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 830 0 0 {name=l75 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 520 890 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire load estimate} 550 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 860 0 0 {name=Cw_xn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 830 0 0 {name=l77 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 840 890 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire load estimate} 870 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 860 0 0 {name=Cw_sp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l79 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1160 890 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire load estimate} 1190 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 860 0 0 {name=Cw_sn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l81 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1480 890 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire load estimate} 1510 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 860 0 0 {name=Cw_mp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l83 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1800 890 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire load estimate} 1830 900 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1080 0 0 {name=Cw_mn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l85 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire load estimate} 230 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1080 0 0 {name=Cw_np m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l87 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 520 1110 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire load estimate} 550 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1080 0 0 {name=Cw_nn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 1050 0 0 {name=l89 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 840 1110 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire load estimate} 870 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1080 0 0 {name=Cw_outp m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 1050 0 0 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1160 1110 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire load estimate} 1190 1120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 1080 0 0 {name=Cw_outn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l93 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 1110 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire load estimate} 1510 1120 0 0 0.2 0.2 {}
