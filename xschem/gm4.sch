v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=v1}
C {devices/ipin.sym} -400 -30 0 0 {name=p2 lab=v2}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=v3}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=v4}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=vcref}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -400 -210 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {devices/iopin.sym} -400 -270 0 0 {name=p10 lab=vtr}
C {gm4core.sym} 0 0 0 0 {name=XCORE}
C {devices/lab_pin.sym} -100 -140 0 0 {name=lc0 lab=v1}
C {devices/lab_pin.sym} -100 -120 0 0 {name=lc1 lab=v2}
C {devices/lab_pin.sym} -100 -100 0 0 {name=lc2 lab=v3}
C {devices/lab_pin.sym} -100 -80 0 0 {name=lc3 lab=v4}
C {devices/lab_pin.sym} -100 -60 0 0 {name=lc4 lab=out}
C {devices/lab_pin.sym} -100 -40 0 0 {name=lc5 lab=vcref}
C {devices/lab_pin.sym} -100 -20 0 0 {name=lc6 lab=ibias}
C {devices/lab_pin.sym} -100 0 0 0 {name=lc7 lab=da}
C {devices/lab_pin.sym} -100 20 0 0 {name=lc8 lab=db}
C {devices/lab_pin.sym} -100 40 0 0 {name=lc9 lab=ga}
C {devices/lab_pin.sym} -100 60 0 0 {name=lc10 lab=gb}
C {devices/lab_pin.sym} -100 80 0 0 {name=lc11 lab=vbc}
C {devices/lab_pin.sym} -100 100 0 0 {name=lc12 lab=vcm}
C {devices/lab_pin.sym} -100 120 0 0 {name=lc13 lab=vtr}
C {devices/lab_pin.sym} 0 -180 0 1 {name=lcvdd lab=vdd}
C {devices/lab_pin.sym} 0 180 0 1 {name=lcvss lab=vss}
T {triode pairs, pass devices and mirror} -60 200 0 0 0.2 0.2 {}
C {vdsbuf.sym} 400 -100 0 0 {name=XHA}
C {devices/lab_pin.sym} 300 -140 0 0 {name=lXHA0 lab=vcref}
C {devices/lab_pin.sym} 300 -120 0 0 {name=lXHA1 lab=da}
C {devices/lab_pin.sym} 300 -100 0 0 {name=lXHA2 lab=ibias}
C {devices/lab_pin.sym} 300 -80 0 0 {name=lXHA3 lab=vbc}
C {devices/lab_pin.sym} 300 -60 0 0 {name=lXHA4 lab=vcm}
C {devices/lab_pin.sym} 500 -100 0 1 {name=lXHAo lab=ga}
C {devices/lab_pin.sym} 400 -200 0 1 {name=lXHAp lab=vdd}
C {devices/lab_pin.sym} 400 0 0 1 {name=lXHAn lab=vss}
T {holds da at vcref} 420 20 0 0 0.2 0.2 {}
C {vdsbuf.sym} 400 200 0 0 {name=XHB}
C {devices/lab_pin.sym} 300 160 0 0 {name=lXHB0 lab=vcref}
C {devices/lab_pin.sym} 300 180 0 0 {name=lXHB1 lab=db}
C {devices/lab_pin.sym} 300 200 0 0 {name=lXHB2 lab=ibias}
C {devices/lab_pin.sym} 300 220 0 0 {name=lXHB3 lab=vbc}
C {devices/lab_pin.sym} 300 240 0 0 {name=lXHB4 lab=vcm}
C {devices/lab_pin.sym} 500 200 0 1 {name=lXHBo lab=gb}
C {devices/lab_pin.sym} 400 100 0 1 {name=lXHBp lab=vdd}
C {devices/lab_pin.sym} 400 300 0 1 {name=lXHBn lab=vss}
T {holds db at vcref} 420 320 0 0 0.2 0.2 {}
