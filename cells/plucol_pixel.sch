v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hard reset, L 0.35 because a 0.15 um pfet leaks 0.5 nA into the photodiode at ff, 85 C} 60 -320 0 0 0.2 0.2 {}
T {L = 0.5 for low 1/f, W/L = 2 for about 0.15 V overdrive at 5 uA} 60 -120 0 0 0.2 0.2 {}
T {lvt select, W/L 33 times the follower's so it never sets the column, four fingers to fit the pitch} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mrst L=0.35 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=rst_b}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=Msf L=0.5 W=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Msel L=0.15 W=10 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=col}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=sel}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=rst_b}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=sel}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -200 -250 0 0 {name=p6 lab=col}
