v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Mref_cas L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=vbnc}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=reference}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {reference is one column-load unit, so every copy sees the same sink drop} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mref L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=reference}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 0 0 0 {name=Rfilter L=8.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} -300 30 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} -320 0 0 0 {name=l11 lab=vss}
T {about 10 kOhm, filters vbn} -260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=Mvbp L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l14 lab=vbp_source}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l15 lab=vdd}
T {copies of the OTA fold source unit and cascode} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mvbp_cas L=0.75 W=24 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l16 lab=vbp_source}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=Mvbp_cas_n L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l22 lab=vbp_sink}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l23 lab=vss}
T {lvt cascode from ibias holds the sink near the reference drop without needing vbnc} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mvbp_sink L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l24 lab=vbp_sink}
C {devices/lab_pin.sym} 580 100 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 620 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -550 0 0 {name=Rvbpc L=38.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -580 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1200 -520 0 0 {name=l29 lab=vbpc_source}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l30 lab=vss}
T {about 43 kOhm, 0.2 V across each fold source} 1240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=Mvbpc L=0.75 W=24 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l32 lab=vbpc}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l33 lab=vbpc_source}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=Mvbpc_cas_n L=0.5 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l36 lab=ibias}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l37 lab=vbpc_sink}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mvbpc_sink L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l39 lab=vbpc_sink}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=Mvbnc_source L=2 W=32 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l45 lab=vbnc_source}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=Mvbnc_cas L=0.75 W=24 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l47 lab=vbnc_source}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l48 lab=vbpc}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l49 lab=vbnc}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=Mvbnc L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l51 lab=vbnc}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l52 lab=vbnc}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l53 lab=vbnc_drop}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l54 lab=vss}
T {replica of the unit cascode} 1860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 150 0 0 {name=Rvbnc L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 120 0 0 {name=l55 lab=vbnc_drop}
C {devices/lab_pin.sym} 1800 180 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l57 lab=vss}
T {about 34 kOhm, 0.17 V across each sink, so the OTA output reaches 0.40 V} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=Men_p L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l59 lab=en}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l60 lab=en_b}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l61 lab=vdd}
T {local inverter} 2460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=Men_n L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l62 lab=en_b}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l63 lab=en}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=Moff_ibias L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l67 lab=en_b}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l69 lab=vss}
T {carries the bench current while disabled} 2460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=Moff_vbnc L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l70 lab=vbnc}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l71 lab=en_b}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=Moff_vbp L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l75 lab=en}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l77 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=Moff_vbpc L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l79 lab=en}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l80 lab=vbpc}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l81 lab=vdd}
C {devices/iopin.sym} -700 -600 0 0 {name=p90 lab=vdd}
C {devices/iopin.sym} -700 -570 0 0 {name=p91 lab=vss}
C {devices/ipin.sym} -700 -540 0 0 {name=p92 lab=ibias}
C {devices/ipin.sym} -700 -510 0 0 {name=p93 lab=en}
C {devices/opin.sym} -700 -480 0 0 {name=p94 lab=vbn}
C {devices/opin.sym} -700 -450 0 0 {name=p95 lab=vbnc}
C {devices/opin.sym} -700 -420 0 0 {name=p96 lab=vbp}
C {devices/opin.sym} -700 -390 0 0 {name=p97 lab=vbpc}
