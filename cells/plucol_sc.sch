v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {minimum first inverter on every control line, so a sequencer line carries a few fF a column} -700 -200 0 0 0.2 0.2 {}
T {p1e_b pulls up through the L 16 limiter, so S1 opens over about 30 ns while the loop still takes its channel charge} -700 -230 0 0 0.2 0.2 {}
T {the limiter's gate sits on vss, so p1e sees only the minimum gates} -700 -260 0 0 0.2 0.2 {}
T {limiter on the p1e_b side: on the vdd side its channel charge would lift p1e_b to 1.3 V as soon as p1e falls} -700 -290 0 0 0.2 0.2 {}
T {standard pfet at L 0.15, 3.5 kOhm at slow_cold, under the 4.7 kOhm that reset-phase margin allows} 0 -420 0 0 0.2 0.2 {}
T {the lvt pfet needs L 0.35 and has twice the Vt mismatch, so its charge spread is twice as large} 0 -400 0 0 0.2 0.2 {}
T {half-width dummy on the out side only, a sum-side dummy would add its own charge spread} 0 -380 0 0 0.2 0.2 {}
T {the plate sits at vref in P1, where the pfet carries it, W 4 so less of its noise reaches sum} 0 -200 0 0 0.2 0.2 {}
T {lvt pair to out, because standard devices leave a 300 kOhm gap near 0.9 V at ss 1.62 V -20 C} 0 -180 0 0 0.2 0.2 {}
T {unit 50 fF, (W + 0.15 um)^2 at 2 fF/um^2, c0 is the capm top plate} 650 -400 0 0 0.2 0.2 {}
T {eight Cin units and two Cf units, so Cin/Cf is 4 exactly} 650 -380 0 0 0.2 0.2 {}
T {three units of Cf2 on plate2, so Cin/(Cf + Cf2) is 1.6 exactly, and the end dummies of the 2 x 9 array} 650 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -900 -440 0 0 {name=p3 lab=col}
C {devices/iopin.sym} -900 -410 0 0 {name=p4 lab=sum}
C {devices/iopin.sym} -900 -380 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -900 -350 0 0 {name=p6 lab=vref}
C {devices/ipin.sym} -900 -320 0 0 {name=p7 lab=p1e}
C {devices/ipin.sym} -900 -290 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -900 -260 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -900 -230 0 0 {name=p10 lab=p1l}
C {devices/ipin.sym} -900 -200 0 0 {name=p11 lab=p2l}
C {sky130_fd_pr/pfet_01v8.sym} -700 -120 0 0 {name=Mp1e1p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -150 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -720 -120 0 0 {name=l2 lab=p1e}
C {devices/lab_pin.sym} -680 -90 0 0 {name=l3 lab=p1e_pu}
C {devices/lab_pin.sym} -680 -120 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -840 -120 0 0 {name=Mp1e1l L=16 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 -150 0 0 {name=l200 lab=p1e_pu}
C {devices/lab_pin.sym} -860 -120 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} -820 -90 0 0 {name=l202 lab=p1e_b}
C {devices/lab_pin.sym} -820 -120 0 0 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 -20 0 0 {name=Mp1e1n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -50 0 0 {name=l5 lab=p1e_b}
C {devices/lab_pin.sym} -720 -20 0 0 {name=l6 lab=p1e}
C {devices/lab_pin.sym} -680 10 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -680 -20 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -570 -120 0 0 {name=Mp1e2p L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -550 -150 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -590 -120 0 0 {name=l10 lab=p1e_b}
C {devices/lab_pin.sym} -550 -90 0 0 {name=l11 lab=p1e_buf}
C {devices/lab_pin.sym} -550 -120 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -570 -20 0 0 {name=Mp1e2n L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -550 -50 0 0 {name=l13 lab=p1e_buf}
C {devices/lab_pin.sym} -590 -20 0 0 {name=l14 lab=p1e_b}
C {devices/lab_pin.sym} -550 10 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -550 -20 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -120 0 0 {name=Mp11p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -420 -120 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l19 lab=p1_b}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -20 0 0 {name=Mp11n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l21 lab=p1_b}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l22 lab=p1}
C {devices/lab_pin.sym} -380 10 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -270 -120 0 0 {name=Mp12p L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 -150 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -290 -120 0 0 {name=l26 lab=p1_b}
C {devices/lab_pin.sym} -250 -90 0 0 {name=l27 lab=p1_buf}
C {devices/lab_pin.sym} -250 -120 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -270 -20 0 0 {name=Mp12n L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 -50 0 0 {name=l29 lab=p1_buf}
C {devices/lab_pin.sym} -290 -20 0 0 {name=l30 lab=p1_b}
C {devices/lab_pin.sym} -250 10 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -250 -20 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -120 0 0 {name=Mp21p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l34 lab=p2}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l35 lab=p2_b}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 -20 0 0 {name=Mp21n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l37 lab=p2_b}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l38 lab=p2}
C {devices/lab_pin.sym} -80 10 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 30 -120 0 0 {name=Mp22p L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 -150 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 10 -120 0 0 {name=l42 lab=p2_b}
C {devices/lab_pin.sym} 50 -90 0 0 {name=l43 lab=p2_buf}
C {devices/lab_pin.sym} 50 -120 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 30 -20 0 0 {name=Mp22n L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 -50 0 0 {name=l45 lab=p2_buf}
C {devices/lab_pin.sym} 10 -20 0 0 {name=l46 lab=p2_b}
C {devices/lab_pin.sym} 50 10 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 50 -20 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Ms1 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l50 lab=p1e_b}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l51 lab=sum}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Ms1out L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l58 lab=p1e_buf}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mrefn L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l61 lab=plate}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l62 lab=p1_buf}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l63 lab=vref}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 -100 0 0 {name=Mrefp L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -130 0 0 {name=l65 lab=vref}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l66 lab=p1_b}
C {devices/lab_pin.sym} 170 -70 0 0 {name=l67 lab=plate}
C {devices/lab_pin.sym} 170 -100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=Moutn L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l69 lab=plate}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l70 lab=p2_buf}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -100 0 0 {name=Moutp L=0.35 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -130 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l74 lab=p2_b}
C {devices/lab_pin.sym} 470 -70 0 0 {name=l75 lab=plate}
C {devices/lab_pin.sym} 470 -100 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -300 0 0 {name=Cin1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -330 0 0 {name=l77 lab=sum}
C {devices/lab_pin.sym} 650 -270 0 0 {name=l78 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 -300 0 0 {name=Cin2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 0 {name=l79 lab=sum}
C {devices/lab_pin.sym} 770 -270 0 0 {name=l80 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 890 -300 0 0 {name=Cin3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 890 -330 0 0 {name=l81 lab=sum}
C {devices/lab_pin.sym} 890 -270 0 0 {name=l82 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 -300 0 0 {name=Cin4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1010 -330 0 0 {name=l83 lab=sum}
C {devices/lab_pin.sym} 1010 -270 0 0 {name=l84 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1130 -300 0 0 {name=Cfa model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1130 -330 0 0 {name=l85 lab=sum}
C {devices/lab_pin.sym} 1130 -270 0 0 {name=l86 lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -100 0 0 {name=Cdummy1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 -100 0 0 {name=Cdummy2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 770 -130 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 770 -70 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 890 -100 0 0 {name=Cdummy3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 890 -130 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 890 -70 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 -100 0 0 {name=Cdummy4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1010 -130 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1010 -70 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Msx L=0.15 W=16 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l140 lab=out}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l141 lab=p1_b}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l142 lab=reset_load}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -300 0 0 {name=Cx model=cap_mim_m3_1 W=17 L=174.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -330 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1650 -270 0 0 {name=l145 lab=reset_load}
T {reset-phase load, 6 pF on out in P1 narrows the OTA noise frozen on sum when S1 opens} 1480 -420 0 0 0.2 0.2 {}
T {released with P1, after S1, so the amplify phase and its settling do not see it} 1480 -400 0 0 0.2 0.2 {}
T {pfet, since out sits near vref in P1; W 16 puts the switch pole far above the reset crossover} 1480 -380 0 0 0.2 0.2 {}
T {one 17 x 174.85 um MIM, 6.0 pF, with its capm plate on vss, so the tracks that pass over it see vss} 1480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -300 0 0 {name=Cfb model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -330 0 0 {name=l300 lab=sum}
C {devices/lab_pin.sym} 1250 -270 0 0 {name=l301 lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -200 0 0 {name=Cin5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -230 0 0 {name=l302 lab=sum}
C {devices/lab_pin.sym} 650 -170 0 0 {name=l303 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 -200 0 0 {name=Cin6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 0 {name=l304 lab=sum}
C {devices/lab_pin.sym} 770 -170 0 0 {name=l305 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 890 -200 0 0 {name=Cin7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 890 -230 0 0 {name=l306 lab=sum}
C {devices/lab_pin.sym} 890 -170 0 0 {name=l307 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 -200 0 0 {name=Cin8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1010 -230 0 0 {name=l308 lab=sum}
C {devices/lab_pin.sym} 1010 -170 0 0 {name=l309 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1130 -100 0 0 {name=Cf2a model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1130 -130 0 0 {name=l310 lab=sum}
C {devices/lab_pin.sym} 1130 -70 0 0 {name=l311 lab=plate2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -100 0 0 {name=Cf2b model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -130 0 0 {name=l312 lab=sum}
C {devices/lab_pin.sym} 1250 -70 0 0 {name=l313 lab=plate2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1370 -100 0 0 {name=Cf2c model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -130 0 0 {name=l314 lab=sum}
C {devices/lab_pin.sym} 1370 -70 0 0 {name=l315 lab=plate2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1490 -100 0 0 {name=Cdummy5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1490 -130 0 0 {name=l316 lab=vss}
C {devices/lab_pin.sym} 1490 -70 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 180 0 0 {name=Mp1l1p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 150 0 0 {name=l400 lab=vdd}
C {devices/lab_pin.sym} -420 180 0 0 {name=l401 lab=p1l}
C {devices/lab_pin.sym} -380 210 0 0 {name=l402 lab=p1l_b}
C {devices/lab_pin.sym} -380 180 0 0 {name=l403 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 280 0 0 {name=Mp1l1n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 250 0 0 {name=l404 lab=p1l_b}
C {devices/lab_pin.sym} -420 280 0 0 {name=l405 lab=p1l}
C {devices/lab_pin.sym} -380 310 0 0 {name=l406 lab=vss}
C {devices/lab_pin.sym} -380 280 0 0 {name=l407 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -270 180 0 0 {name=Mp1l2p L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 150 0 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} -290 180 0 0 {name=l409 lab=p1l_b}
C {devices/lab_pin.sym} -250 210 0 0 {name=l410 lab=p1l_buf}
C {devices/lab_pin.sym} -250 180 0 0 {name=l411 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -270 280 0 0 {name=Mp1l2n L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 250 0 0 {name=l412 lab=p1l_buf}
C {devices/lab_pin.sym} -290 280 0 0 {name=l413 lab=p1l_b}
C {devices/lab_pin.sym} -250 310 0 0 {name=l414 lab=vss}
C {devices/lab_pin.sym} -250 280 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 180 0 0 {name=Mp2l1p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 150 0 0 {name=l416 lab=vdd}
C {devices/lab_pin.sym} -120 180 0 0 {name=l417 lab=p2l}
C {devices/lab_pin.sym} -80 210 0 0 {name=l418 lab=p2l_b}
C {devices/lab_pin.sym} -80 180 0 0 {name=l419 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 280 0 0 {name=Mp2l1n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 250 0 0 {name=l420 lab=p2l_b}
C {devices/lab_pin.sym} -120 280 0 0 {name=l421 lab=p2l}
C {devices/lab_pin.sym} -80 310 0 0 {name=l422 lab=vss}
C {devices/lab_pin.sym} -80 280 0 0 {name=l423 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 30 180 0 0 {name=Mp2l2p L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 150 0 0 {name=l424 lab=vdd}
C {devices/lab_pin.sym} 10 180 0 0 {name=l425 lab=p2l_b}
C {devices/lab_pin.sym} 50 210 0 0 {name=l426 lab=p2l_buf}
C {devices/lab_pin.sym} 50 180 0 0 {name=l427 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 30 280 0 0 {name=Mp2l2n L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 50 250 0 0 {name=l428 lab=p2l_buf}
C {devices/lab_pin.sym} 10 280 0 0 {name=l429 lab=p2l_b}
C {devices/lab_pin.sym} 50 310 0 0 {name=l430 lab=vss}
C {devices/lab_pin.sym} 50 280 0 0 {name=l431 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 180 0 0 {name=Mref2n L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 150 0 0 {name=l432 lab=plate2}
C {devices/lab_pin.sym} 130 180 0 0 {name=l433 lab=p1l_buf}
C {devices/lab_pin.sym} 170 210 0 0 {name=l434 lab=vref}
C {devices/lab_pin.sym} 170 180 0 0 {name=l435 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=Mref2p L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 0 {name=l436 lab=vref}
C {devices/lab_pin.sym} 280 180 0 0 {name=l437 lab=p1l_b}
C {devices/lab_pin.sym} 320 210 0 0 {name=l438 lab=plate2}
C {devices/lab_pin.sym} 320 180 0 0 {name=l439 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 180 0 0 {name=Mout2n L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 150 0 0 {name=l440 lab=plate2}
C {devices/lab_pin.sym} 430 180 0 0 {name=l441 lab=p2l_buf}
C {devices/lab_pin.sym} 470 210 0 0 {name=l442 lab=out}
C {devices/lab_pin.sym} 470 180 0 0 {name=l443 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 180 0 0 {name=Mout2p L=0.35 W=0.84 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l444 lab=out}
C {devices/lab_pin.sym} 580 180 0 0 {name=l445 lab=p2l_b}
C {devices/lab_pin.sym} 620 210 0 0 {name=l446 lab=plate2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l447 lab=vdd}
T {p1l and p2l enter through their own minimum inverters, like p1 and p2, so each line keeps a few fF a column} -400 80 0 0 0.2 0.2 {}
T {plate2 to vref as the Cf plate, W 4 pfet for the noise it leaves on sum in the reset phase} 150 80 0 0 0.2 0.2 {}
T {minimum lvt pair to out: plate2 floats across it in high gain, so its strip capacitance adds to Cf there} 150 100 0 0 0.2 0.2 {}
T {35 kOhm at worst (0.8 V at ss, 1.62 V, -20 C), so 5 ns into Cf2, which low-gain settling and margin absorb} 150 140 0 0 0.2 0.2 {}
T {high-gain rows hold plate2 at vref to cycle 10 and open it before S1, so high gain keeps its feedback factor and noise} 150 120 0 0 0.2 0.2 {}
