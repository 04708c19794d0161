v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-input transconductor} -1300 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1100 -140 0 0 {name=p1 lab=v1}
C {devices/ipin.sym} -1100 -120 0 0 {name=p2 lab=v2}
C {devices/ipin.sym} -1100 -100 0 0 {name=p3 lab=v3}
C {devices/ipin.sym} -1100 -80 0 0 {name=p4 lab=v4}
C {devices/opin.sym} -1100 -60 0 1 {name=p5 lab=out}
C {devices/ipin.sym} -1100 -40 0 0 {name=p6 lab=vcref}
C {devices/ipin.sym} -1100 -20 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -1300 -400 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -1300 1000 0 1 {name=p9 lab=vss}
C {devices/iopin.sym} 200 240 0 0 {name=p10 lab=vtr}
C {gm4core.sym} 0 0 0 0 {name=XCORE}
T {triode pairs, pass devices and mirror} 30 200 0 0 0.2 0.2 {}
C {vdsbuf.sym} -600 350 0 1 {name=XHA}
T {holds da at vcref} -580 475 0 0 0.2 0.2 {}
C {vdsbuf.sym} -600 750 0 1 {name=XHB}
T {holds db at vcref} -580 875 0 0 0.2 0.2 {}
N -1100 -140 -100 -140 {}
N -1100 -120 -100 -120 {}
N -1100 -100 -100 -100 {}
N -1100 -80 -100 -80 {}
N -100 -60 -1100 -60 {}
N -100 120 -120 120 {}
N -120 120 -120 240 {}
N -120 240 200 240 {}
N -1300 -400 0 -400 {}
N 0 -400 0 -180 {}
N 0 180 0 1000 {}
N 0 1000 -1300 1000 {}
N -1300 -400 -1300 230 {}
N -1300 230 -600 230 {}
N -600 230 -600 250 {}
N -1300 230 -1300 630 {}
N -1300 630 -600 630 {}
N -600 630 -600 650 {}
N -600 450 -600 480 {}
N -600 480 -1200 480 {}
N -1200 480 -1200 1000 {}
N -600 850 -600 1000 {}
N -700 350 -740 350 {}
N -740 350 -740 200 {}
N -740 200 -460 200 {}
N -700 750 -740 750 {}
N -740 750 -740 590 {}
N -740 590 -260 590 {}
N -100 40 -460 40 {}
N -460 40 -460 200 {}
N -420 310 -500 310 {}
N -420 710 -500 710 {}
N -100 -40 -420 -40 {}
N -420 -40 -420 310 {}
N -420 310 -420 710 {}
N -380 330 -500 330 {}
N -100 0 -380 0 {}
N -380 0 -380 330 {}
N -340 350 -500 350 {}
N -340 750 -500 750 {}
N -100 -20 -340 -20 {}
N -340 -20 -340 350 {}
N -340 350 -340 750 {}
N -300 730 -500 730 {}
N -100 20 -300 20 {}
N -300 20 -300 730 {}
N -100 60 -260 60 {}
N -260 60 -260 590 {}
N -220 370 -500 370 {}
N -220 770 -500 770 {}
N -100 80 -220 80 {}
N -220 80 -220 370 {}
N -220 370 -220 770 {}
N -180 390 -500 390 {}
N -180 790 -500 790 {}
N -100 100 -180 100 {}
N -180 100 -180 390 {}
N -180 390 -180 790 {}
N -1100 -40 -420 -40 {}
N -1100 -20 -340 -20 {}
C {devices/lab_wire.sym} -380 330 0 0 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_wire.sym} -300 730 0 0 {name=l2 sig_type=std_logic lab=db}
