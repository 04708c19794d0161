v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain resistors} 40 20 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=r1a}
C {devices/iopin.sym} 40 130 0 0 {name=p2 lab=r1b}
C {devices/iopin.sym} 40 160 0 0 {name=p3 lab=r2a}
C {devices/iopin.sym} 40 190 0 0 {name=p4 lab=r2c}
C {devices/iopin.sym} 40 220 0 0 {name=p5 lab=r2b}
C {devices/iopin.sym} 40 250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 200 0 0 {name=R1_0
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 200 0 0 {name=R1_1
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l4 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 520 230 0 0 {name=l5 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 200 0 0 {name=R1_2
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 170 0 0 {name=l7 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 840 230 0 0 {name=l8 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l9 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 870 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 200 0 0 {name=R1_3
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l10 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l11 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 1190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 200 0 0 {name=R1_4
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 170 0 0 {name=l13 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l14 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 200 0 0 {name=R1_5
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l16 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l17 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 1830 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 420 0 0 {name=R1_6
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 390 0 0 {name=l19 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 200 450 0 0 {name=l20 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 180 420 0 0 {name=l21 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 230 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 420 0 0 {name=R1_7
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 390 0 0 {name=l22 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 520 450 0 0 {name=l23 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 500 420 0 0 {name=l24 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 550 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 420 0 0 {name=R1_8
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 390 0 0 {name=l25 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 840 450 0 0 {name=l26 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 820 420 0 0 {name=l27 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 870 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 420 0 0 {name=R1_9
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 390 0 0 {name=l28 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l29 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l30 sig_type=std_logic lab=vss}
T {100 kOhm unit, ten in parallel for R1} 1190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 420 0 0 {name=R2_0
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 390 0 0 {name=l31 sig_type=std_logic lab=r2a}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l32 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l33 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 1510 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 420 0 0 {name=R2_1
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 390 0 0 {name=l34 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l35 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l36 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 1830 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 640 0 0 {name=R2_2
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 610 0 0 {name=l37 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 200 670 0 0 {name=l38 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 180 640 0 0 {name=l39 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 230 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 640 0 0 {name=R2_3
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 610 0 0 {name=l40 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 520 670 0 0 {name=l41 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 500 640 0 0 {name=l42 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 550 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 640 0 0 {name=R2_4
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 610 0 0 {name=l43 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 840 670 0 0 {name=l44 sig_type=std_logic lab=r2c}
C {devices/lab_pin.sym} 820 640 0 0 {name=l45 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 870 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 640 0 0 {name=R2_5
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 610 0 0 {name=l46 sig_type=std_logic lab=r2c}
C {devices/lab_pin.sym} 1160 670 0 0 {name=l47 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 1190 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1480 640 0 0 {name=R2_6
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l49 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l50 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l51 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 1510 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 640 0 0 {name=R2_7
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 610 0 0 {name=l52 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l53 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l54 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 1830 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 860 0 0 {name=R2_8
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l55 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 200 890 0 0 {name=l56 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 180 860 0 0 {name=l57 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 230 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 860 0 0 {name=R2_9
L=87.26
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 830 0 0 {name=l58 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 520 890 0 0 {name=l59 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 500 860 0 0 {name=l60 sig_type=std_logic lab=vss}
T {R2 unit, 1.8% shorter to centre the gain against the chop-edge losses} 550 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 860 0 0 {name=RD0
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 830 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 890 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 860 0 0 {name=l63 sig_type=std_logic lab=vss}
T {dummy unit} 870 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 860 0 0 {name=RD1
L=88.83
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 890 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l66 sig_type=std_logic lab=vss}
T {dummy unit} 1190 900 0 0 0.2 0.2 {}
