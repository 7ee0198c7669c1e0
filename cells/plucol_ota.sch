v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mfold_left1 L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 lab=fold_left}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {fold source unit, W/L 16 so 0.2 V of drop keeps 5 uA in saturation} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=Mfold_right1 L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l7 lab=fold_right}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Mfold_left2 L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l11 lab=fold_left}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=Mfold_right2 L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l15 lab=fold_right}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=Mfold_left3 L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l19 lab=fold_left}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=Mfold_right3 L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l23 lab=fold_right}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mcasp_left L=0.75 W=24 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l25 lab=fold_left}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l28 lab=vdd}
T {L 0.75 for intrinsic gain near 150, wide for 0.1 V saturation} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mcasp_right L=0.75 W=24 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l29 lab=fold_right}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=Minp1 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l33 lab=fold_left}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l36 lab=vss}
T {four fingers a side near weak inversion, gm about 200 uS at 20 uA} 60 -210 0 0 0.2 0.2 {}
T {lvt, whose 1/f noise is far below the standard nfet's, the largest OTA part of the read noise} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=Minn1 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l37 lab=fold_right}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=Minp2 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l41 lab=fold_left}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -200 0 0 {name=Minn2 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l45 lab=fold_right}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=Minp3 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l49 lab=fold_left}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l50 lab=inp}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l51 lab=tail}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -200 0 0 {name=Minn3 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l53 lab=fold_right}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l55 lab=tail}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=Minp4 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l57 lab=fold_left}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l58 lab=inp}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -200 0 0 {name=Minn4 L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l61 lab=fold_right}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l62 lab=inn}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l63 lab=tail}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mcasn_left L=1 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l65 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l66 lab=vbnc}
C {devices/lab_pin.sym} 20 30 0 0 {name=l67 lab=mirror_left}
C {devices/lab_pin.sym} 20 0 0 0 {name=l68 lab=vss}
T {W/L 8 so out reaches 0.40 V at 85 C with gain above 66 dB} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mcasn_right L=1 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l70 lab=vbnc}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l71 lab=mirror_right}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mmirror_left L=3 W=12 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l73 lab=mirror_left}
C {devices/lab_pin.sym} -20 200 0 0 {name=l74 lab=mirror}
C {devices/lab_pin.sym} 20 230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l76 lab=vss}
T {gate on the cascode drain, L 3 for output resistance} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mmirror_right L=3 W=12 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l77 lab=mirror_right}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l78 lab=mirror}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtail_cas1 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l81 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l82 lab=vbnc}
C {devices/lab_pin.sym} 20 430 0 0 {name=l83 lab=tail1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l84 lab=vss}
T {tail is four column-load units, 20 uA} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mtail1 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l85 lab=tail1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mtail_cas2 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l89 lab=tail}
C {devices/lab_pin.sym} 380 400 0 0 {name=l90 lab=vbnc}
C {devices/lab_pin.sym} 420 430 0 0 {name=l91 lab=tail2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mtail2 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l93 lab=tail2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mtail_cas3 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} 780 400 0 0 {name=l98 lab=vbnc}
C {devices/lab_pin.sym} 820 430 0 0 {name=l99 lab=tail3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mtail3 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l101 lab=tail3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 820 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mtail_cas4 L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l105 lab=tail}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l106 lab=vbnc}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l107 lab=tail4}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mtail4 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l109 lab=tail4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=Cout model=cap_mim_m3_1 W=13.6 L=18.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l132 lab=out}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l133 lab=vss}
T {0.5 pF narrows the amplify-phase noise band, settling stays near 550 ns} 2560 360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -600 0 0 {name=p123 lab=vdd}
C {devices/iopin.sym} -500 -570 0 0 {name=p124 lab=vss}
C {devices/ipin.sym} -500 -540 0 0 {name=p125 lab=inp}
C {devices/ipin.sym} -500 -510 0 0 {name=p126 lab=inn}
C {devices/opin.sym} -500 -480 0 0 {name=p127 lab=out}
C {devices/ipin.sym} -500 -450 0 0 {name=p128 lab=vbn}
C {devices/ipin.sym} -500 -420 0 0 {name=p129 lab=vbnc}
C {devices/ipin.sym} -500 -390 0 0 {name=p130 lab=vbp}
C {devices/ipin.sym} -500 -360 0 0 {name=p131 lab=vbpc}
