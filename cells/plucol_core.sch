v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 -240 0 0 {name=p3 lab=col}
C {devices/opin.sym} -500 -210 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -500 -180 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -500 -150 0 0 {name=p6 lab=p1e}
C {devices/ipin.sym} -500 -120 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -500 -90 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -500 -60 0 0 {name=p9 lab=p1l}
C {devices/ipin.sym} -500 -30 0 0 {name=p10 lab=p2l}
C {devices/ipin.sym} -500 0 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -500 30 0 0 {name=p12 lab=vbnc}
C {devices/ipin.sym} -500 60 0 0 {name=p13 lab=vbp}
C {devices/ipin.sym} -500 90 0 0 {name=p14 lab=vbpc}
C {plucol_ota.sym} 300 -100 0 0 {name=xota}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l3 lab=vref}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l4 lab=sum}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 lab=vbnc}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l8 lab=vbp}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=vbpc}
C {plucol_sc.sym} 0 -100 0 0 {name=xsc}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l12 lab=col}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l13 lab=sum}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l15 lab=vref}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l16 lab=p1e}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l17 lab=p1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l18 lab=p2}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l19 lab=p1l}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l20 lab=p2l}
