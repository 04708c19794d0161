v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode output stage} -2100 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1900 180 0 1 {name=p1 lab=xp}
C {devices/iopin.sym} 1900 180 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -1900 300 0 1 {name=p3 lab=sp}
C {devices/iopin.sym} 1900 300 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -1900 800 0 1 {name=p5 lab=mp}
C {devices/iopin.sym} 1900 800 0 0 {name=p6 lab=mn}
C {devices/iopin.sym} -1900 620 0 1 {name=p7 lab=np}
C {devices/iopin.sym} 1900 620 0 0 {name=p8 lab=nn}
C {devices/iopin.sym} -1900 440 0 1 {name=p9 lab=outp}
C {devices/iopin.sym} 1900 440 0 0 {name=p10 lab=outn}
C {devices/ipin.sym} -1900 1060 0 0 {name=p11 lab=vcmfb}
C {devices/ipin.sym} -1900 720 0 0 {name=p12 lab=ibias}
C {devices/iopin.sym} -2090 0 0 1 {name=p13 lab=vdd}
C {devices/iopin.sym} -2090 1100 0 1 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 230 860 0 0 {name=MB0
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
T {1 uA diode} 290 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 860 0 0 {name=MB1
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
T {2 uA into the top diode, large for top-source matching} -660 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 860 0 0 {name=MB2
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
T {0.5 uA into the cascode diode} -60 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -720 100 0 0 {name=MB3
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
T {top diode, 0.18 V overdrive, 32 um2 so the top sources track the sinks} -660 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 250 0 0 {name=RCP
L=538
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {600 kOhm at 0.5 uA sets x near vdd - 0.25 V} -70 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 360 0 0 {name=MB4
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
T {cascode replica at 0.5 uA} -60 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 670 100 0 1 {name=MB5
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
T {0.5 uA into the NMOS cascode diode} 560 125 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 540 0 1 {name=MB6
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
T {NMOS cascode replica at 0.5 uA} 560 565 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 640 0 0 {name=RCN
L=268
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {300 kOhm at 0.5 uA gives the sinks 0.15 V} 620 685 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1080 100 0 1 {name=MTP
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
T {8.5 uA top source, strong inversion for low noise} -1190 65 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1080 360 0 1 {name=MCP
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
T {2 uA PMOS cascode, 128 um2 against residual offset} -1190 325 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1080 540 0 1 {name=MNP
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
T {2 uA NMOS cascode, lvt, 128 um2 against residual offset} -1190 505 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1080 860 0 1 {name=MFP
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
T {1 uA fixed part of the output sink, half, so the common mode can move it either way by 1 uA} -1190 905 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1160 980 0 1 {name=MKP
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
T {1 uA common-mode controlled part, as large as the fixed part} -1310 1005 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 0 {name=MTN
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
T {8.5 uA top source, strong inversion for low noise} 1190 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 360 0 0 {name=MCN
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
T {2 uA PMOS cascode, 128 um2 against residual offset} 1190 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 540 0 0 {name=MNN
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
T {2 uA NMOS cascode, lvt, 128 um2 against residual offset} 1190 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 860 0 0 {name=MFN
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
T {1 uA fixed part of the output sink, half, so the common mode can move it either way by 1 uA} 1190 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 980 0 0 {name=MKN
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
T {1 uA common-mode controlled part, as large as the fixed part} 1310 1005 0 0 0.2 0.2 {}
C {devices/capa.sym} -1750 210 0 0 {name=Cw_xp m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -1770 215 0 1 0.2 0.2 {}
C {devices/capa.sym} 1750 210 0 0 {name=Cw_xn m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1730 215 0 1 0.2 0.2 {}
C {devices/capa.sym} -1750 330 0 0 {name=Cw_sp m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -1770 335 0 1 0.2 0.2 {}
C {devices/capa.sym} 1750 330 0 0 {name=Cw_sn m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1730 335 0 1 0.2 0.2 {}
C {devices/capa.sym} -1750 830 0 0 {name=Cw_mp m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -1770 835 0 1 0.2 0.2 {}
C {devices/capa.sym} 1750 830 0 0 {name=Cw_mn m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1730 835 0 1 0.2 0.2 {}
C {devices/capa.sym} -1750 650 0 0 {name=Cw_np m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -1770 655 0 1 0.2 0.2 {}
C {devices/capa.sym} 1750 650 0 0 {name=Cw_nn m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1730 655 0 1 0.2 0.2 {}
C {devices/capa.sym} -1750 470 0 0 {name=Cw_outp m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} -1770 475 0 1 0.2 0.2 {}
C {devices/capa.sym} 1750 470 0 0 {name=Cw_outn m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {wire load estimate} 1730 475 0 1 0.2 0.2 {}
N -1100 70 -1100 0 {}
N -1100 100 -1120 100 {}
N -1120 100 -1120 0 {}
N -1100 130 -1100 180 {}
N -1100 180 -1750 180 {}
N -1750 180 -1900 180 {}
N -1900 300 -1750 300 {}
N -1750 300 -1100 300 {}
N -1100 300 -1100 330 {}
N -1100 360 -1120 360 {}
N -1120 360 -1120 100 {}
N -1100 390 -1100 440 {}
N -1100 440 -1750 440 {}
N -1750 440 -1900 440 {}
N -1100 440 -1100 510 {}
N -1100 540 -1120 540 {}
N -1120 540 -2050 540 {}
N -1100 570 -1100 620 {}
N -1100 620 -1750 620 {}
N -1750 620 -1900 620 {}
N -1900 800 -1750 800 {}
N -1750 800 -1180 800 {}
N -1180 800 -1100 800 {}
N -1100 800 -1100 830 {}
N -1180 800 -1180 950 {}
N -1100 890 -1100 1100 {}
N -1100 860 -1120 860 {}
N -1120 860 -1120 920 {}
N -1120 920 -1100 920 {}
N -1180 1010 -1180 1100 {}
N -1180 980 -1200 980 {}
N -1200 980 -1200 1040 {}
N -1200 1040 -1180 1040 {}
N -1140 980 -1140 1060 {}
N -1750 240 -2050 240 {}
N -1750 360 -2050 360 {}
N -1750 500 -2050 500 {}
N -1750 680 -2050 680 {}
N -1750 860 -2050 860 {}
N -2050 240 -2050 1100 {}
N 1100 70 1100 0 {}
N 1100 100 1120 100 {}
N 1120 100 1120 0 {}
N 1100 130 1100 180 {}
N 1100 180 1750 180 {}
N 1750 180 1900 180 {}
N 1900 300 1750 300 {}
N 1750 300 1100 300 {}
N 1100 300 1100 330 {}
N 1100 360 1120 360 {}
N 1120 360 1120 100 {}
N 1100 390 1100 440 {}
N 1100 440 1750 440 {}
N 1750 440 1900 440 {}
N 1100 440 1100 510 {}
N 1100 540 1120 540 {}
N 1120 540 2050 540 {}
N 1100 570 1100 620 {}
N 1100 620 1750 620 {}
N 1750 620 1900 620 {}
N 1900 800 1750 800 {}
N 1750 800 1180 800 {}
N 1180 800 1100 800 {}
N 1100 800 1100 830 {}
N 1180 800 1180 950 {}
N 1100 890 1100 1100 {}
N 1100 860 1120 860 {}
N 1120 860 1120 920 {}
N 1120 920 1100 920 {}
N 1180 1010 1180 1100 {}
N 1180 980 1200 980 {}
N 1200 980 1200 1040 {}
N 1200 1040 1180 1040 {}
N 1140 980 1140 1060 {}
N 1750 240 2050 240 {}
N 1750 360 2050 360 {}
N 1750 500 2050 500 {}
N 1750 680 2050 680 {}
N 1750 860 2050 860 {}
N 2050 240 2050 1100 {}
N -700 70 -700 0 {}
N -700 100 -680 100 {}
N -680 100 -680 0 {}
N -1060 100 -740 100 {}
N -700 130 -700 160 {}
N -700 160 -760 160 {}
N -760 160 -760 100 {}
N 650 70 650 0 {}
N 650 100 630 100 {}
N 630 100 630 0 {}
N 690 100 1020 100 {}
N 1020 100 1060 100 {}
N -700 160 -700 200 {}
N -700 200 1020 200 {}
N 1020 200 1020 100 {}
N -100 220 -100 0 {}
N -120 250 -200 250 {}
N -200 250 -200 1100 {}
N -100 280 -100 330 {}
N -100 360 -80 360 {}
N -80 360 -80 0 {}
N -1060 360 -140 360 {}
N -100 390 -100 420 {}
N -100 420 -140 420 {}
N -140 420 -140 360 {}
N -100 420 -100 440 {}
N -100 440 1020 440 {}
N 1020 440 1020 360 {}
N 1020 360 1060 360 {}
N 650 130 650 500 {}
N 650 500 650 510 {}
N 690 540 1060 540 {}
N 650 480 710 480 {}
N 710 480 710 540 {}
N 650 500 -1020 500 {}
N -1020 500 -1020 540 {}
N -1020 540 -1060 540 {}
N 650 570 650 610 {}
N 650 670 650 1100 {}
N 650 540 630 540 {}
N 630 540 630 640 {}
N 630 640 630 1100 {}
N -700 200 -700 830 {}
N -100 440 -100 830 {}
N -700 890 -700 1100 {}
N -700 860 -680 860 {}
N -680 860 -680 920 {}
N -680 920 -700 920 {}
N -740 860 -760 860 {}
N -760 860 -760 780 {}
N -100 890 -100 1100 {}
N -100 860 -80 860 {}
N -80 860 -80 920 {}
N -80 920 -100 920 {}
N -140 860 -160 860 {}
N -160 860 -160 780 {}
N 250 890 250 1100 {}
N 250 860 270 860 {}
N 270 860 270 920 {}
N 270 920 250 920 {}
N 210 860 190 860 {}
N 190 860 190 780 {}
N 250 830 250 780 {}
N -1060 860 -1040 860 {}
N -1040 860 -1040 780 {}
N -1040 780 1040 780 {}
N 1040 780 1040 860 {}
N 1040 860 1060 860 {}
N -1900 720 -1020 720 {}
N -1020 720 -1020 780 {}
N -1140 1060 1140 1060 {}
N -1900 1060 -1140 1060 {}
N -2090 0 1120 0 {}
N -2090 1100 2050 1100 {}
