v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sink, L = 8 for low 1/f noise, W = 5.35 gives 5 uA from vbn in saturation} 60 170 0 0 0.2 0.2 {}
T {wide cascode holds the sink drain near 0.27 V, so the sink is saturated and vbnc noise stays off the column} 60 30 0 0 0.2 0.2 {}
T {load switches the cascode drain, so the bias gates never see the load edges; W 1 L 0.15 drops about 5 mV at 5 uA with the column at 0.6 V} 60 -110 0 0 0.2 0.2 {}
T {minimum inverters, the second one gives the switch its polarity} -420 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Msink L=8 W=5.35 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=ns}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mcasc L=0.5 W=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=drain}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=vbnc}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=ns}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=Mswitch L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l9 lab=col}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 lab=on}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l11 lab=drain}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -120 0 0 {name=Minv1p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -420 -120 0 0 {name=l22 lab=load}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l23 lab=off}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -20 0 0 {name=Minv1n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l25 lab=off}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l26 lab=load}
C {devices/lab_pin.sym} -380 10 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -120 0 0 {name=Minv2p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l30 lab=off}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l31 lab=on}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -20 0 0 {name=Minv2n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l33 lab=on}
C {devices/lab_pin.sym} -220 -20 0 0 {name=l34 lab=off}
C {devices/lab_pin.sym} -180 10 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 80 0 0 {name=Cband1 model=cap_mim_m3_1 W=16.6 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 50 0 0 {name=l45 lab=col}
C {devices/lab_pin.sym} 850 110 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 80 0 0 {name=Cband2 model=cap_mim_m3_1 W=16.6 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 50 0 0 {name=l47 lab=col}
C {devices/lab_pin.sym} 950 110 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 80 0 0 {name=Cband3 model=cap_mim_m3_1 W=16.6 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 50 0 0 {name=l69 lab=col}
C {devices/lab_pin.sym} 1050 110 0 0 {name=l70 lab=vss}
T {column band limit, 3 x 1.5 pF with the 1.5 pF line cuts the follower and sink thermal noise power to a quarter; strips of 16.6 x 44.57 fit the column's width} 850 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=col}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=vbnc}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=load}
