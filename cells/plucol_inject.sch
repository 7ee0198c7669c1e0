v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt pair passes 0.7 to 0.9 V with both halves on, under 2 kOhm at slow_cold for the 6 pF column} 60 -230 0 0 0.2 0.2 {}
T {pfet L at the lvt minimum, W twice the nfet for balanced charge} 60 -130 0 0 0.2 0.2 {}
T {minimum inverters give both phases with real edges} -620 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=Mlon L=0.15 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vtlo}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=lo}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=col}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=Mlop L=0.35 W=8 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=vtlo}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=lo_b}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=col}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=Mhin L=0.15 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=vthi}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=hi}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 lab=col}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=Mhip L=0.35 W=8 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l13 lab=vthi}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l14 lab=hi_b}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l15 lab=col}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -120 0 0 {name=Mlo1p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -620 -120 0 0 {name=l18 lab=tlo}
C {devices/lab_pin.sym} -580 -90 0 0 {name=l19 lab=lo_b}
C {devices/lab_pin.sym} -580 -120 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -20 0 0 {name=Mlo1n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -50 0 0 {name=l21 lab=lo_b}
C {devices/lab_pin.sym} -620 -20 0 0 {name=l22 lab=tlo}
C {devices/lab_pin.sym} -580 10 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -580 -20 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -450 -120 0 0 {name=Mlo2p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 -150 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -470 -120 0 0 {name=l26 lab=lo_b}
C {devices/lab_pin.sym} -430 -90 0 0 {name=l27 lab=lo}
C {devices/lab_pin.sym} -430 -120 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -450 -20 0 0 {name=Mlo2n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 -50 0 0 {name=l29 lab=lo}
C {devices/lab_pin.sym} -470 -20 0 0 {name=l30 lab=lo_b}
C {devices/lab_pin.sym} -430 10 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -430 -20 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -120 0 0 {name=Mhi1p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -320 -120 0 0 {name=l34 lab=thi}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l35 lab=hi_b}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -20 0 0 {name=Mhi1n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -50 0 0 {name=l37 lab=hi_b}
C {devices/lab_pin.sym} -320 -20 0 0 {name=l38 lab=thi}
C {devices/lab_pin.sym} -280 10 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} -280 -20 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -150 -120 0 0 {name=Mhi2p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -150 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -170 -120 0 0 {name=l42 lab=hi_b}
C {devices/lab_pin.sym} -130 -90 0 0 {name=l43 lab=hi}
C {devices/lab_pin.sym} -130 -120 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -150 -20 0 0 {name=Mhi2n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 -50 0 0 {name=l45 lab=hi}
C {devices/lab_pin.sym} -170 -20 0 0 {name=l46 lab=hi_b}
C {devices/lab_pin.sym} -130 10 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} -130 -20 0 0 {name=l48 lab=vss}
C {devices/iopin.sym} -800 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -800 -240 0 0 {name=p3 lab=col}
C {devices/ipin.sym} -800 -210 0 0 {name=p4 lab=vtlo}
C {devices/ipin.sym} -800 -180 0 0 {name=p5 lab=vthi}
C {devices/ipin.sym} -800 -150 0 0 {name=p6 lab=tlo}
C {devices/ipin.sym} -800 -120 0 0 {name=p7 lab=thi}
