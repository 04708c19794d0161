v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain resistors} 40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 -80 0 1 {name=p1 lab=r1a}
C {devices/iopin.sym} -40 80 0 1 {name=p2 lab=r1b}
C {devices/iopin.sym} -40 -140 0 1 {name=p3 lab=r2a}
C {devices/iopin.sym} 3300 -60 0 0 {name=p4 lab=r2c}
C {devices/iopin.sym} 3300 0 0 0 {name=p5 lab=r2b}
C {devices/iopin.sym} -40 480 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 0 0 0 {name=R1_0
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 280 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 0 0 0 {name=R1_1
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 460 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 0 0 0 {name=R1_2
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 640 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R1_3
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 820 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 0 0 0 {name=R1_4
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 1000 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 0 0 1 {name=R1_5
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 1300 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 0 0 1 {name=R1_6
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 1480 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 0 0 1 {name=R1_7
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 1660 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 0 0 1 {name=R1_8
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 1840 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 1 {name=R1_9
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {100 kOhm unit, ten in parallel for R1} 2020 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 0 3 0 {name=R2_0
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 2470 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 0 3 0 {name=R2_1
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 2550 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 0 3 0 {name=R2_2
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 2630 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2680 0 3 0 {name=R2_3
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 2710 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2760 0 3 0 {name=R2_4
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 2790 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2840 0 3 0 {name=R2_5
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 2870 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 0 3 0 {name=R2_6
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 2950 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3000 0 3 0 {name=R2_7
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 3030 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3080 0 3 0 {name=R2_8
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 3110 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3160 0 3 0 {name=R2_9
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 3190 40 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 0 0 0 {name=RD0
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {dummy unit} 100 100 1 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2180 0 0 1 {name=RD1
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {dummy unit} 2200 100 1 0 0.2 0.2 {}
N -40 -80 2000 -80 {}
N -40 80 2000 80 {}
N 260 -30 260 -80 {}
N 260 30 260 80 {}
N 240 0 220 0 {}
N 220 0 220 480 {}
N 440 -30 440 -80 {}
N 440 30 440 80 {}
N 420 0 400 0 {}
N 400 0 400 480 {}
N 620 -30 620 -80 {}
N 620 30 620 80 {}
N 600 0 580 0 {}
N 580 0 580 480 {}
N 800 -30 800 -80 {}
N 800 30 800 80 {}
N 780 0 760 0 {}
N 760 0 760 480 {}
N 980 -30 980 -80 {}
N 980 30 980 80 {}
N 960 0 940 0 {}
N 940 0 940 480 {}
N 1280 -30 1280 -80 {}
N 1280 30 1280 80 {}
N 1300 0 1320 0 {}
N 1320 0 1320 480 {}
N 1460 -30 1460 -80 {}
N 1460 30 1460 80 {}
N 1480 0 1500 0 {}
N 1500 0 1500 480 {}
N 1640 -30 1640 -80 {}
N 1640 30 1640 80 {}
N 1660 0 1680 0 {}
N 1680 0 1680 480 {}
N 1820 -30 1820 -80 {}
N 1820 30 1820 80 {}
N 1840 0 1860 0 {}
N 1860 0 1860 480 {}
N 2000 -30 2000 -80 {}
N 2000 30 2000 80 {}
N 2020 0 2040 0 {}
N 2040 0 2040 480 {}
N 80 -30 80 -50 {}
N 80 -50 40 -50 {}
N 40 -50 40 0 {}
N 60 0 40 0 {}
N 40 0 40 480 {}
N 80 30 80 480 {}
N 2180 -30 2180 -50 {}
N 2180 -50 2220 -50 {}
N 2220 -50 2220 0 {}
N 2200 0 2220 0 {}
N 2220 0 2220 480 {}
N 2180 30 2180 480 {}
N 2470 0 2490 0 {}
N 2550 0 2570 0 {}
N 2630 0 2650 0 {}
N 2710 0 2730 0 {}
N 2790 0 2810 0 {}
N 2870 0 2890 0 {}
N 2950 0 2970 0 {}
N 3030 0 3050 0 {}
N 3110 0 3130 0 {}
N 2440 20 2440 480 {}
N 2520 20 2520 480 {}
N 2600 20 2600 480 {}
N 2680 20 2680 480 {}
N 2760 20 2760 480 {}
N 2840 20 2840 480 {}
N 2920 20 2920 480 {}
N 3000 20 3000 480 {}
N 3080 20 3080 480 {}
N 3160 20 3160 480 {}
N -40 -140 2380 -140 {}
N 2380 -140 2380 0 {}
N 2380 0 2410 0 {}
N 2800 0 2800 -60 {}
N 2800 -60 3300 -60 {}
N 3190 0 3300 0 {}
N -40 480 3160 480 {}
